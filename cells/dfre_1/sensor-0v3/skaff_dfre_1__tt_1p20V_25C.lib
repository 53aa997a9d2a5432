/* skaff_dfre_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=2d95987d19fbb653 figures=2047707374d46b29 */
library (skaff_sg13g2_tt_1p20V_25C) {
  comment : "SKAFF subthreshold flip-flop library for IHP SG13G2";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 328.931;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 290.378;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 290.041;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 279.301;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 283.627;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 312.604;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 312.204;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 319.018;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 319.355;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 328.846;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 328.51;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 324.835;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 322.095;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 351.072;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 350.672;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 357.487;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 357.823;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 338.82;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 386.167;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 364.078;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 340.267;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 322.396;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 346.206;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 396.392;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 272.146;
    }
    ff (IQ,IQN) {
      next_state : "(DE&D)|(!DE&IQ)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.191426, 0.319946, 0.401495, 0.534284, 0.754808, 1.12179, 1.7334", \
            "0.225079, 0.35364, 0.435221, 0.568085, 0.788783, 1.15592, 1.76752", \
            "0.253139, 0.38172, 0.463295, 0.596176, 0.816932, 1.18429, 1.79589", \
            "0.294506, 0.423104, 0.504666, 0.637525, 0.858247, 1.22558, 1.83717", \
            "0.350726, 0.479367, 0.560914, 0.693758, 0.914492, 1.28188, 1.89358", \
            "0.421212, 0.549911, 0.631452, 0.76427, 0.984991, 1.35236, 1.96425", \
            "0.497851, 0.626623, 0.708162, 0.840953, 1.06164, 1.42897, 2.04089" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0342471, 0.194367, 0.307074, 0.495244, 0.811101, 1.33931, 2.22081", \
            "0.0342409, 0.194366, 0.307076, 0.49525, 0.811103, 1.33932, 2.22082", \
            "0.034231, 0.194363, 0.307077, 0.495245, 0.811089, 1.33931, 2.22082", \
            "0.0342215, 0.194365, 0.307077, 0.495252, 0.811101, 1.33932, 2.22082", \
            "0.0342685, 0.194375, 0.307082, 0.495251, 0.811104, 1.33933, 2.22083", \
            "0.034356, 0.194404, 0.307103, 0.495266, 0.811106, 1.33933, 2.22081", \
            "0.034646, 0.194491, 0.307142, 0.495295, 0.811114, 1.33933, 2.22085" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15794, 0.265698, 0.317018, 0.386618, 0.489227, 0.647808, 0.905117", \
            "0.19083, 0.298492, 0.349832, 0.419499, 0.522259, 0.680969, 0.938244", \
            "0.217888, 0.325251, 0.376568, 0.44624, 0.549068, 0.708007, 0.965273", \
            "0.258159, 0.36499, 0.416233, 0.485861, 0.588656, 0.747581, 1.00485", \
            "0.313396, 0.419352, 0.470477, 0.540044, 0.642833, 0.80175, 1.05907", \
            "0.383494, 0.488415, 0.539318, 0.608776, 0.711522, 0.870432, 1.12781", \
            "0.460489, 0.566257, 0.616977, 0.686354, 0.789135, 0.948074, 1.20545" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386959, 0.133094, 0.178053, 0.245413, 0.357211, 0.552121, 0.8885", \
            "0.0386292, 0.133031, 0.178005, 0.24539, 0.357174, 0.552148, 0.888492", \
            "0.0384178, 0.132849, 0.17787, 0.2453, 0.357129, 0.552085, 0.888481", \
            "0.0382406, 0.132501, 0.177583, 0.245091, 0.357015, 0.55208, 0.888475", \
            "0.0381183, 0.131947, 0.177168, 0.244833, 0.356918, 0.55205, 0.888495", \
            "0.03905, 0.131172, 0.176498, 0.244398, 0.356724, 0.552012, 0.888476", \
            "0.043704, 0.131374, 0.176411, 0.244371, 0.356784, 0.552153, 0.888619" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.344127, 0.459067, 0.504264, 0.56678, 0.66211, 0.815881, 1.07169", \
            "0.374933, 0.489889, 0.535139, 0.597765, 0.693302, 0.847548, 1.10318", \
            "0.408998, 0.52394, 0.569201, 0.631844, 0.727407, 0.881684, 1.13732", \
            "0.479799, 0.594706, 0.639968, 0.702628, 0.798217, 0.952546, 1.20818", \
            "0.622449, 0.73732, 0.782523, 0.845165, 0.94077, 1.09513, 1.35077", \
            "0.866554, 0.990703, 1.03643, 1.09937, 1.19504, 1.34937, 1.60501", \
            "1.22396, 1.36576, 1.41303, 1.47721, 1.57375, 1.72849, 1.98443" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0809628, 0.155512, 0.190527, 0.245379, 0.348977, 0.543618, 0.883876", \
            "0.0809789, 0.155507, 0.190512, 0.245361, 0.34894, 0.543632, 0.883886", \
            "0.0809967, 0.155508, 0.19049, 0.245324, 0.34895, 0.54362, 0.88389", \
            "0.0810074, 0.155549, 0.190479, 0.245307, 0.348921, 0.543612, 0.88389", \
            "0.082528, 0.156208, 0.19062, 0.245223, 0.348861, 0.543602, 0.883866", \
            "0.108434, 0.170647, 0.200454, 0.250225, 0.350879, 0.544332, 0.884048", \
            "0.149611, 0.197957, 0.219875, 0.260733, 0.355877, 0.546978, 0.885586" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321823, 0.032456, 0.032552, 0.0326325, 0.0327111, 0.0328396, 0.0329037", \
            "0.0318129, 0.0320879, 0.0321807, 0.032273, 0.0323619, 0.0324159, 0.0324764", \
            "0.0317669, 0.0320431, 0.0321354, 0.0322307, 0.0323198, 0.0323955, 0.032456", \
            "0.0319479, 0.032222, 0.0323107, 0.0324028, 0.0324949, 0.0325826, 0.0326347", \
            "0.0326204, 0.0328904, 0.0329751, 0.0330639, 0.0331535, 0.0332399, 0.0332788", \
            "0.034299, 0.0345625, 0.0346411, 0.0347248, 0.0348054, 0.0348918, 0.0349883", \
            "0.0380328, 0.0382856, 0.0383574, 0.0384306, 0.0385088, 0.0385653, 0.0386522" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277116, 0.0280244, 0.0280737, 0.028092, 0.0281121, 0.0281812, 0.0282048", \
            "0.0272851, 0.0275945, 0.027641, 0.0276722, 0.0276915, 0.0276849, 0.0277031", \
            "0.0271446, 0.0274501, 0.0275002, 0.0275387, 0.027569, 0.0276012, 0.02762", \
            "0.0271737, 0.0274673, 0.0275205, 0.0275618, 0.0275948, 0.0276266, 0.027651", \
            "0.0276305, 0.0279022, 0.0279601, 0.0280057, 0.0280416, 0.0280779, 0.0281043", \
            "0.0290467, 0.0292736, 0.0293364, 0.0293875, 0.0294286, 0.0294643, 0.0294912", \
            "0.0325472, 0.0326848, 0.0327491, 0.032805, 0.0328506, 0.0328873, 0.0329321" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00242614;
      rise_capacitance : 0.00245162;
      fall_capacitance : 0.00240065;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.170087, 0.302283, 0.428481, 0.509644");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.379481, 0.448447, 0.655469, 0.916805");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0120363, 0.0116784, 0.0115953, 0.011694, 0.0122203, 0.0136738, 0.0170981");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0154606, 0.0151319, 0.0150635, 0.0151779, 0.015714, 0.0171454, 0.0204934");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00192422;
      rise_capacitance : 0.00188213;
      fall_capacitance : 0.00196631;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.165714, 0.344338, 0.517797, 0.625762", \
            "0.0288985, 0.215129, 0.385372, 0.478481", \
            "-0.0455708, 0.140936, 0.33568, 0.416909", \
            "-0.103078, 0.0843673, 0.305459, 0.411989" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.298414, 0.519166, 0.869828, 1.35314", \
            "0.151836, 0.372606, 0.715388, 1.13883", \
            "0.111541, 0.32868, 0.664648, 1.08163", \
            "0.120075, 0.337162, 0.667612, 1.09336" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0117341, 0.164207, 0.478155, 1.00169", \
            "0.0757741, 0.052763, 0.213008, 0.499181", \
            "0.137789, 0.0454678, 0.12981, 0.357519", \
            "0.189177, 0.0724046, 0.0951726, 0.288771" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0835518, -0.279089, -0.463268, -0.675476", \
            "-0.0443536, -0.243185, -0.442188, -0.674013", \
            "-0.0432317, -0.249559, -0.477136, -0.730983", \
            "-0.0656042, -0.274453, -0.543122, -0.82192" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00357078;
      rise_capacitance : 0.00361261;
      fall_capacitance : 0.00352896;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.309645, 0.487787, 0.644496, 0.8063", \
            "0.163076, 0.340024, 0.494168, 0.655146", \
            "0.122926, 0.292472, 0.44095, 0.595458", \
            "0.132374, 0.297969, 0.439003, 0.586487" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.237236, 0.420047, 0.620439, 0.841622", \
            "0.117414, 0.301108, 0.506257, 0.73576", \
            "0.0489242, 0.232126, 0.43766, 0.672901", \
            "-0.00116592, 0.18235, 0.386944, 0.625264" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.15271, -0.330392, -0.482514, -0.630995", \
            "-0.0815861, -0.24952, -0.390207, -0.531652", \
            "-0.0751095, -0.238831, -0.371866, -0.507259", \
            "-0.093718, -0.254857, -0.38468, -0.517242" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0823697, -0.220315, -0.336569, -0.47139", \
            "-0.028196, -0.201553, -0.358777, -0.531652", \
            "0.0273549, -0.147641, -0.319231, -0.50941", \
            "0.0767216, -0.0980848, -0.273771, -0.472925" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00747105;
      rise_capacitance : 0.00758441;
      fall_capacitance : 0.00735769;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00540756, 0.10725, 0.249964, 0.576049", \
            "-0.169207, -0.051858, 0.0614007, 0.228062", \
            "-0.268716, -0.148727, -0.0426337, 0.0770213", \
            "-0.347316, -0.229176, -0.124598, -0.0173306" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0597881, -0.0390121, -0.0911895, -0.103774", \
            "0.202927, 0.0998251, 0.0437691, 0.0292173", \
            "0.293762, 0.190299, 0.12981, 0.110132", \
            "0.368402, 0.268369, 0.203819, 0.180749" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.310619, 0.67697, 1.10698, 1.63834");
        }
      }
    }
  }
}
