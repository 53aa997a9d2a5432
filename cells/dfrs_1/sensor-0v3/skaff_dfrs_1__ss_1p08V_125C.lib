/* skaff_dfrs_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=fdd60f9a9d70e0e7 figures=a30a80042cca1b04 */
library (skaff_sg13g2_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
  cell (skaff_dfrs_1) {
    area : 76.2048;
    cell_leakage_power : 1855.99;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 2449.06;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 1872.49;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 2065.05;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 2221.71;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 1989.65;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 1413.08;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 1605.63;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 1762.29;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 2188.06;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 2034.41;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 2226.97;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 2383.63;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 1838.32;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 1808.05;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 2085.72;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 1606.84;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 1303.24;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 1226.53;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 1504.45;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 1534.72;
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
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
            "0.302034, 0.504208, 0.630928, 0.839103, 1.18525, 1.76164, 2.72258", \
            "0.337122, 0.539397, 0.666215, 0.874646, 1.22123, 1.79803, 2.75856", \
            "0.371312, 0.573601, 0.700407, 0.908818, 1.25535, 1.83208, 2.79262", \
            "0.4289, 0.631223, 0.758027, 0.966442, 1.31305, 1.89005, 2.8506", \
            "0.512853, 0.715213, 0.841991, 1.05038, 1.39698, 1.97394, 2.93464", \
            "0.626601, 0.82906, 0.955819, 1.16417, 1.51076, 2.08772, 3.04875", \
            "0.768087, 0.970684, 1.09742, 1.30575, 1.6523, 2.22922, 3.19039" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0528243, 0.300046, 0.474601, 0.766777, 1.25811, 2.07785, 3.44562", \
            "0.0528335, 0.300049, 0.474604, 0.766787, 1.2581, 2.07785, 3.44562", \
            "0.0528342, 0.300039, 0.474604, 0.766791, 1.25812, 2.07786, 3.44562", \
            "0.052831, 0.300046, 0.474603, 0.766788, 1.25812, 2.07785, 3.44562", \
            "0.05287, 0.300071, 0.474616, 0.766793, 1.25813, 2.07788, 3.44564", \
            "0.052991, 0.300109, 0.474637, 0.766798, 1.25813, 2.07788, 3.44561", \
            "0.053273, 0.300224, 0.474686, 0.76685, 1.25815, 2.07786, 3.44562" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.241262, 0.410245, 0.489469, 0.598962, 0.764603, 1.0266, 1.45591", \
            "0.2762, 0.4453, 0.524628, 0.634366, 0.800397, 1.0626, 1.49153", \
            "0.309383, 0.478285, 0.557588, 0.667311, 0.833305, 1.09546, 1.52439", \
            "0.364872, 0.533105, 0.612355, 0.722061, 0.888138, 1.15052, 1.57948", \
            "0.446684, 0.613905, 0.693026, 0.802652, 0.968675, 1.23103, 1.66002", \
            "0.558668, 0.724516, 0.803412, 0.912932, 1.07891, 1.34127, 1.77038", \
            "0.699328, 0.865246, 0.943871, 1.05327, 1.21924, 1.48157, 1.9107" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0583402, 0.206746, 0.27728, 0.387043, 0.575586, 0.904181, 1.46701", \
            "0.058389, 0.206784, 0.277308, 0.387049, 0.575616, 0.90418, 1.46703", \
            "0.0582538, 0.206672, 0.277218, 0.387, 0.575594, 0.904175, 1.46702", \
            "0.0577994, 0.206282, 0.276932, 0.386799, 0.575492, 0.90416, 1.46703", \
            "0.057679, 0.205645, 0.276438, 0.38648, 0.575283, 0.904063, 1.46704", \
            "0.058325, 0.20464, 0.275609, 0.385968, 0.575097, 0.904003, 1.46707", \
            "0.063229, 0.204159, 0.275013, 0.385571, 0.57496, 0.903975, 1.46709" \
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
            "0.518579, 0.701111, 0.774173, 0.884097, 1.04518, 1.30343, 1.73021", \
            "0.54452, 0.727122, 0.800424, 0.910609, 1.07209, 1.33012, 1.75738", \
            "0.573285, 0.755871, 0.829676, 0.939891, 1.10142, 1.35955, 1.78679", \
            "0.633595, 0.816122, 0.890406, 1.00066, 1.16223, 1.42042, 1.84767", \
            "0.757741, 0.94033, 1.0119, 1.12226, 1.28391, 1.54219, 1.96949", \
            "0.990095, 1.17604, 1.24754, 1.34896, 1.50699, 1.76443, 2.19183", \
            "1.33169, 1.53518, 1.60803, 1.71044, 1.86912, 2.12709, 2.5545" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117106, 0.260138, 0.312227, 0.398761, 0.571571, 0.896993, 1.46292", \
            "0.117096, 0.260153, 0.312226, 0.39875, 0.571566, 0.897009, 1.46295", \
            "0.117101, 0.26018, 0.312265, 0.398771, 0.571568, 0.896977, 1.46294", \
            "0.11712, 0.260321, 0.312397, 0.398826, 0.571617, 0.896971, 1.46292", \
            "0.11763, 0.261037, 0.313006, 0.399264, 0.571743, 0.897092, 1.46297", \
            "0.133458, 0.267049, 0.316336, 0.400605, 0.572238, 0.897185, 1.46304", \
            "0.178079, 0.292873, 0.33411, 0.410192, 0.577004, 0.899604, 1.46405" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.58062, 0.808685, 0.936716, 1.14396, 1.48982, 2.06616, 3.02682", \
            "0.61563, 0.843776, 0.971897, 1.17939, 1.52564, 2.10211, 3.06261", \
            "0.651712, 0.879865, 1.008, 1.21552, 1.56182, 2.13838, 3.09888", \
            "0.725595, 0.953755, 1.0819, 1.28943, 1.63578, 2.21244, 3.17294", \
            "0.872568, 1.10073, 1.22887, 1.43641, 1.78278, 2.35947, 3.32003", \
            "1.1267, 1.35512, 1.4832, 1.69071, 2.0371, 2.61384, 3.57453", \
            "1.50252, 1.73285, 1.86078, 2.06822, 2.4146, 2.9914, 3.95228" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0705113, 0.321257, 0.487048, 0.770665, 1.25859, 2.07877, 3.44656", \
            "0.070515, 0.321252, 0.487044, 0.770682, 1.2586, 2.07874, 3.44657", \
            "0.0705154, 0.321263, 0.487049, 0.770665, 1.25858, 2.07877, 3.44657", \
            "0.0705093, 0.321252, 0.487054, 0.770677, 1.25858, 2.07878, 3.44657", \
            "0.07058, 0.321293, 0.487078, 0.770695, 1.25858, 2.07877, 3.44657", \
            "0.071357, 0.321579, 0.487247, 0.77074, 1.2586, 2.07877, 3.44656", \
            "0.07448, 0.322755, 0.487739, 0.770887, 1.25863, 2.07875, 3.44659" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253193, 0.0255646, 0.0256331, 0.0257052, 0.0258081, 0.0258883, 0.0259317", \
            "0.0250795, 0.0253264, 0.0254047, 0.0254827, 0.0255528, 0.0256222, 0.025672", \
            "0.0249498, 0.025195, 0.0252704, 0.0253438, 0.0254206, 0.0254803, 0.0255322", \
            "0.024925, 0.0251686, 0.0252426, 0.0253194, 0.0253927, 0.0254632, 0.0255205", \
            "0.0251245, 0.0253633, 0.0254338, 0.0255068, 0.025581, 0.0256439, 0.0257185", \
            "0.02576, 0.0259917, 0.0260571, 0.026126, 0.0261919, 0.0262689, 0.0262895", \
            "0.0272409, 0.0274632, 0.0275225, 0.0275845, 0.0276459, 0.0277261, 0.0277738" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244139, 0.0247078, 0.0247411, 0.0247656, 0.0248176, 0.0248514, 0.0248686", \
            "0.0241711, 0.0244642, 0.0245067, 0.0245366, 0.024558, 0.0245703, 0.0245857", \
            "0.024006, 0.0242958, 0.0243362, 0.0243612, 0.0243872, 0.0243944, 0.0244127", \
            "0.0238826, 0.0241674, 0.0242104, 0.0242433, 0.0242698, 0.0242967, 0.0243128", \
            "0.0239195, 0.0241924, 0.0242384, 0.024274, 0.0243044, 0.024338, 0.0243588", \
            "0.024328, 0.0245777, 0.0246279, 0.0246676, 0.0247004, 0.0247281, 0.0247375", \
            "0.0255578, 0.0257618, 0.0258158, 0.0258607, 0.0258962, 0.0259278, 0.0259503" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00226069;
      rise_capacitance : 0.00227056;
      fall_capacitance : 0.00225082;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.253494, 0.421075, 0.64111, 0.819908");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.553431, 0.604274, 0.894052, 1.24094");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00986171, 0.00963827, 0.00950497, 0.00942846, 0.00952089, 0.00998268, 0.0112269");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.012378, 0.0121289, 0.0120222, 0.0119353, 0.0120046, 0.0124212, 0.0135773");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00190015;
      rise_capacitance : 0.00234085;
      fall_capacitance : 0.00145944;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.103449, 0.315236, 0.56422, 0.812216", \
            "-0.0739964, 0.133269, 0.385435, 0.620321", \
            "-0.193832, 0.00924855, 0.272483, 0.508903", \
            "-0.301932, -0.103444, 0.177726, 0.4357" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.369755, 0.57796, 0.899663, 1.3371", \
            "0.167386, 0.374528, 0.70459, 1.11439", \
            "0.0796458, 0.288371, 0.614928, 1.02138", \
            "0.0619204, 0.273438, 0.597899, 1.00869" \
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
            "0.0260432, 0.101952, 0.334151, 0.730092", \
            "0.171104, 0.0933336, 0.158415, 0.358133", \
            "0.283073, 0.154941, 0.112766, 0.204644", \
            "0.385898, 0.235352, 0.130755, 0.140451" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0489982, -0.226122, -0.380112, -0.544628", \
            "0.00648324, -0.180619, -0.348225, -0.527319", \
            "0.023988, -0.176722, -0.391172, -0.597177", \
            "0.0198925, -0.186284, -0.454295, -0.707947" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.005243;
      rise_capacitance : 0.005031;
      fall_capacitance : 0.005455;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0191797, 0.125125, 0.309746, 0.619612", \
            "-0.222895, -0.0775503, 0.08918, 0.314191", \
            "-0.375191, -0.230468, -0.0719065, 0.133739", \
            "-0.519382, -0.374327, -0.221172, -0.029653" \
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
            "0.0978817, -0.0327099, -0.14106, -0.238813", \
            "0.278386, 0.145193, 0.0353332, -0.0642488", \
            "0.419812, 0.283009, 0.171137, 0.0697813", \
            "0.555982, 0.419082, 0.30361, 0.197433" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.469695, 0.758725, 1.1538, 1.61291");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00137221;
      rise_capacitance : 0.00136829;
      fall_capacitance : 0.00137614;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.392176, 0.606344, 0.807127, 1.02246", \
            "0.194207, 0.408349, 0.6087, 0.823762", \
            "0.0738884, 0.288371, 0.488457, 0.700164", \
            "-0.0134335, 0.200417, 0.39845, 0.609812" \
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
            "-0.135936, -0.349562, -0.544941, -0.746054", \
            "0.019431, -0.191893, -0.385435, -0.583508", \
            "0.129061, -0.0831339, -0.274429, -0.469671", \
            "0.224425, 0.0115789, -0.177726, -0.372387" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.483651, 0.767744, 1.21509, 1.72212");
        }
      }
    }
  }
}
