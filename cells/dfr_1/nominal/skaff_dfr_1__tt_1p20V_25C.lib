/* skaff_dfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=210bb4dbb420f7db code=d6875cf41cf869e3 lef=a13dcb38229a3f06 models=e96709918b854933 netlist=e634bed873600d29 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=2e639b58b933dd14 figures=5e90a5c34d432949 */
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
  cell (skaff_dfr_1) {
    area : 112.493;
    cell_leakage_power : 460.602;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 418.467;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 388.746;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 461.174;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 461.991;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 424.457;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 526.643;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 467.98;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 467.163;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 474.002;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 518.973;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 499.631;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 418.001;
    }
    ff (IQ,IQN) {
      next_state : "D";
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
            "0.181352, 0.263175, 0.304956, 0.367645, 0.466683, 0.628233, 0.896398", \
            "0.215777, 0.297623, 0.339414, 0.402122, 0.501212, 0.662889, 0.931341", \
            "0.24852, 0.330379, 0.372168, 0.434873, 0.533963, 0.695638, 0.964075", \
            "0.300638, 0.382443, 0.424222, 0.486923, 0.586011, 0.747702, 1.01618", \
            "0.375042, 0.45669, 0.498454, 0.561143, 0.660222, 0.821911, 1.09039", \
            "0.47694, 0.558096, 0.599819, 0.662507, 0.761602, 0.923294, 1.19176", \
            "0.613668, 0.693951, 0.735519, 0.798131, 0.897216, 1.05891, 1.32739" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329401, 0.109996, 0.157319, 0.234946, 0.368391, 0.596424, 0.981901", \
            "0.0329575, 0.109999, 0.157325, 0.234958, 0.368394, 0.596415, 0.981885", \
            "0.0329673, 0.110003, 0.157322, 0.234963, 0.368392, 0.596423, 0.981903", \
            "0.0328467, 0.109984, 0.157326, 0.234963, 0.368398, 0.596426, 0.981904", \
            "0.0326005, 0.109928, 0.157304, 0.234954, 0.368391, 0.596423, 0.981887", \
            "0.032123, 0.10972, 0.157216, 0.234952, 0.36841, 0.596432, 0.981898", \
            "0.031836, 0.109139, 0.156801, 0.234736, 0.368358, 0.596441, 0.981907" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160355, 0.251931, 0.296418, 0.360154, 0.457158, 0.612124, 0.867786", \
            "0.194406, 0.286045, 0.330555, 0.39432, 0.491375, 0.646456, 0.902358", \
            "0.225995, 0.317547, 0.362068, 0.425848, 0.522918, 0.678017, 0.933968", \
            "0.276927, 0.368061, 0.412589, 0.476393, 0.573487, 0.728616, 0.9846", \
            "0.351081, 0.441598, 0.486133, 0.549988, 0.647152, 0.802319, 1.05832", \
            "0.45453, 0.545097, 0.589707, 0.65367, 0.750922, 0.906145, 1.16218", \
            "0.594917, 0.688127, 0.733201, 0.797614, 0.895181, 1.05053, 1.30658" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0359804, 0.114153, 0.157038, 0.224667, 0.339807, 0.539438, 0.88114", \
            "0.0360335, 0.114204, 0.15707, 0.224681, 0.33982, 0.539441, 0.881127", \
            "0.035928, 0.114219, 0.157079, 0.224691, 0.33982, 0.539446, 0.881142", \
            "0.0357746, 0.114165, 0.157054, 0.224663, 0.339811, 0.539442, 0.881143", \
            "0.0361085, 0.114161, 0.157083, 0.22472, 0.33988, 0.539486, 0.881164", \
            "0.038334, 0.114761, 0.15757, 0.225082, 0.340105, 0.539612, 0.881207", \
            "0.044134, 0.117489, 0.159896, 0.226865, 0.341268, 0.540181, 0.881404" \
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
            "0.218863, 0.31989, 0.362722, 0.422714, 0.516225, 0.669699, 0.924935", \
            "0.25177, 0.352774, 0.395618, 0.455639, 0.549207, 0.702813, 0.958323", \
            "0.285271, 0.386199, 0.429027, 0.489052, 0.582641, 0.736277, 0.991834", \
            "0.352455, 0.453142, 0.495929, 0.555942, 0.649555, 0.803242, 1.05887", \
            "0.470891, 0.576532, 0.619155, 0.679027, 0.772572, 0.926249, 1.18189", \
            "0.637937, 0.761618, 0.805585, 0.866095, 0.95987, 1.11367, 1.36921", \
            "0.864519, 1.01245, 1.05785, 1.11902, 1.21279, 1.36626, 1.62185" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0462056, 0.122684, 0.161784, 0.224311, 0.336004, 0.536133, 0.879847", \
            "0.0462056, 0.122738, 0.161835, 0.224346, 0.33601, 0.536136, 0.87983", \
            "0.0462034, 0.122825, 0.161915, 0.224388, 0.336037, 0.53613, 0.879847", \
            "0.0464379, 0.123048, 0.162036, 0.22443, 0.336028, 0.536139, 0.879849", \
            "0.054995, 0.128636, 0.16561, 0.226052, 0.33648, 0.536224, 0.879838", \
            "0.074419, 0.143306, 0.176582, 0.23239, 0.339545, 0.537591, 0.880438", \
            "0.105042, 0.167035, 0.193478, 0.241047, 0.342779, 0.538839, 0.881383" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406688, 0.0409501, 0.0410626, 0.0411778, 0.0412784, 0.0413377, 0.0414517", \
            "0.0401729, 0.0404571, 0.0405696, 0.0406824, 0.0407875, 0.0408732, 0.040944", \
            "0.0402095, 0.0404931, 0.0406026, 0.0407124, 0.0408102, 0.0408995, 0.0409559", \
            "0.0406809, 0.040963, 0.0410681, 0.0411753, 0.0412744, 0.0413661, 0.0414381", \
            "0.0419111, 0.0421894, 0.0422885, 0.0423893, 0.0424848, 0.0425741, 0.0426365", \
            "0.0446479, 0.0449173, 0.0450103, 0.045104, 0.0451949, 0.0452842, 0.0453621", \
            "0.050545, 0.0508, 0.0508877, 0.0509779, 0.0510661, 0.051141, 0.0511986" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374543, 0.0379936, 0.0381264, 0.0382344, 0.038319, 0.0383609, 0.0384799", \
            "0.0368904, 0.0374245, 0.0375578, 0.0376646, 0.0377518, 0.0378162, 0.0378804", \
            "0.0367428, 0.0372602, 0.0373938, 0.037503, 0.0375872, 0.0376598, 0.0377118", \
            "0.0368868, 0.0373584, 0.0374958, 0.037613, 0.0377073, 0.037787, 0.0378604", \
            "0.0377388, 0.0381319, 0.0382702, 0.0383951, 0.0385004, 0.0385866, 0.0386642", \
            "0.0401357, 0.040409, 0.0405408, 0.0406699, 0.040784, 0.0408784, 0.0409599", \
            "0.0458366, 0.0459445, 0.0460581, 0.0461824, 0.0463012, 0.0464022, 0.0464856" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003601;
      rise_capacitance : 0.00363893;
      fall_capacitance : 0.00356306;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.162998, 0.36803, 0.555925, 0.753973");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.233897, 0.341045, 0.473917, 0.599651");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0168297, 0.0163265, 0.0162482, 0.016486, 0.0174103, 0.0197844, 0.0252409");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0210845, 0.0205813, 0.0204525, 0.020624, 0.0214721, 0.0237716, 0.0291682");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0028187;
      rise_capacitance : 0.00332795;
      fall_capacitance : 0.00230945;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0684747, 0.266417, 0.456062, 0.661234", \
            "-0.100794, 0.0943464, 0.263215, 0.43542", \
            "-0.223413, -0.0224158, 0.14891, 0.305013", \
            "-0.347783, -0.144359, 0.0394599, 0.199211" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.144568, 0.365983, 0.663079, 1.14758", \
            "0.0164146, 0.231136, 0.494039, 0.800967", \
            "-0.0391737, 0.169644, 0.430325, 0.72255", \
            "-0.0973027, 0.117547, 0.392262, 0.687163" \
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
            "0.0418753, 0.201927, 0.508967, 1.02159", \
            "0.180147, 0.141081, 0.231761, 0.438412", \
            "0.281979, 0.183177, 0.180847, 0.259891", \
            "0.394025, 0.267859, 0.213585, 0.229951" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0142825, -0.0817862, -0.0837468, -0.0597642", \
            "0.0469219, -0.0934159, -0.159529, -0.21087", \
            "0.090419, -0.0871295, -0.205883, -0.300547", \
            "0.143545, -0.0536673, -0.22681, -0.355003" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00745905;
      rise_capacitance : 0.00754922;
      fall_capacitance : 0.00736888;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0227061, 0.181352, 0.410408, 0.899235", \
            "-0.153211, -0.00708293, 0.163232, 0.419754", \
            "-0.286859, -0.140497, 0.0176978, 0.224631", \
            "-0.426781, -0.278505, -0.125992, 0.0669352" \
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
            "0.03289, -0.0900028, -0.189223, -0.293885", \
            "0.195435, 0.0684989, -0.0348594, -0.141242", \
            "0.322243, 0.188868, 0.0824378, -0.0259099", \
            "0.457609, 0.321091, 0.211151, 0.100614" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1995, 0.530876, 0.815759, 1.12729");
        }
      }
    }
  }
}
