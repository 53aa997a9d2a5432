/* skaff_sdfr_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=698d68f046ea5c11 figures=1ecfa691277ba2e2 */
library (skaff_sg13g2_tt_0p30V_25C) {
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
  nom_voltage : 0.3;
  operating_conditions (tt_0p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.3;
  }
  default_operating_conditions : tt_0p30V_25C;
  default_max_transition : 800;
  default_max_capacitance : 0.064;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 50, 100, 200, 400, 800");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 50, 100, 200, 400, 800");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("5, 20, 50, 100, 200, 400, 800");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 50, 200, 800");
    index_2 ("5, 50, 200, 800");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 50, 200, 800");
  }
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 20.2965;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 16.1757;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 15.8477;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 15.8376;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 16.1679;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 16.7906;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 16.7884;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 17.1094;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 17.1094;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 19.1031;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 19.1027;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 19.0934;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 19.0939;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 18.1612;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 18.1426;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 18.1509;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 18.1695;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 19.7507;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 24.3022;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 24.2885;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 19.7459;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 25.2452;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 25.2393;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 20.6874;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 20.6844;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 22.679;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 22.6786;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 22.6712;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 22.6716;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 21.737;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 21.7204;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 21.7287;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 21.7453;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 19.5222;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 22.239;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 22.2294;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 19.5122;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 20.463;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 20.4652;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 23.1727;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 23.1709;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 24.3805;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 24.3775;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 17.8258;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 17.82;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 16.8692;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 23.439;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 23.4438;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 16.8829;
    }
    ff (IQ,IQN) {
      next_state : "(SE&SI)|(!SE&D)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.064;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "559.447, 576.906, 605.793, 652.942, 731.378, 860.675, 1088.27", \
            "568.797, 586.218, 614.965, 662.166, 741.179, 870.088, 1096.47", \
            "587.248, 604.677, 633.498, 680.648, 759.688, 888.71, 1115.64", \
            "618.099, 635.533, 664.371, 711.511, 790.579, 919.662, 1146.73", \
            "680.271, 697.699, 726.547, 773.697, 852.782, 981.894, 1209.07", \
            "805.541, 822.982, 851.838, 898.996, 978.096, 1107.23, 1334.45", \
            "1053.34, 1070.78, 1099.64, 1146.81, 1225.92, 1355.06, 1582.28" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.4605, 101.604, 122.832, 163.672, 236.231, 367.309, 639.517", \
            "90.4613, 101.595, 122.814, 163.671, 236.239, 367.311, 639.5", \
            "90.4626, 101.612, 122.831, 163.668, 236.237, 367.296, 639.52", \
            "90.4668, 101.608, 122.848, 163.68, 236.232, 367.306, 639.511", \
            "90.4811, 101.631, 122.86, 163.674, 236.242, 367.308, 639.495", \
            "90.476, 101.655, 122.867, 163.681, 236.258, 367.325, 639.517", \
            "90.551, 101.696, 122.945, 163.713, 236.288, 367.359, 639.535" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "424.733, 446.3, 481.707, 538.16, 629.289, 777.895, 1032.29", \
            "433.962, 455.475, 490.735, 547.229, 638.883, 787.141, 1040.41", \
            "452.477, 473.995, 509.313, 565.747, 657.419, 805.782, 1059.57", \
            "483.866, 505.391, 540.744, 597.172, 688.872, 837.292, 1091.2", \
            "547.655, 569.252, 604.672, 661.16, 752.894, 901.337, 1155.35", \
            "675.654, 697.385, 732.944, 789.537, 881.327, 1029.79, 1283.87", \
            "922.036, 943.917, 979.661, 1036.39, 1128.23, 1276.7, 1530.82" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "116.133, 131.424, 158.76, 208.741, 296.673, 455.803, 790.709", \
            "116.04, 131.33, 158.681, 208.686, 296.639, 455.795, 790.707", \
            "115.986, 131.273, 158.628, 208.659, 296.624, 455.794, 790.707", \
            "116.096, 131.385, 158.716, 208.704, 296.645, 455.799, 790.714", \
            "116.647, 131.853, 159.088, 208.916, 296.762, 455.837, 790.718", \
            "117.683, 132.762, 159.787, 209.393, 296.975, 455.919, 790.743", \
            "118.809, 133.899, 160.89, 210.215, 297.411, 456.036, 790.745" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "677.313, 700.913, 740.583, 804.243, 895.536, 1035.05, 1284.74", \
            "685.563, 709.13, 748.682, 812.4, 904.225, 1043.33, 1291.89", \
            "702.66, 726.243, 765.862, 829.543, 921.403, 1060.66, 1309.78", \
            "731.744, 755.319, 794.958, 858.628, 950.512, 1089.84, 1339.14", \
            "790.73, 814.312, 853.949, 917.618, 1009.52, 1148.86, 1398.29", \
            "910.156, 933.738, 973.376, 1037.04, 1128.93, 1268.25, 1517.73", \
            "1150.99, 1174.56, 1214.18, 1277.81, 1369.7, 1508.98, 1758.42" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "139.188, 155.008, 185.282, 242.995, 337.361, 482.953, 797.342", \
            "139.198, 155.022, 185.279, 242.982, 337.354, 482.942, 797.33", \
            "139.199, 155.008, 185.297, 242.987, 337.352, 482.919, 797.297", \
            "139.212, 155.035, 185.304, 243.001, 337.367, 482.922, 797.267", \
            "139.226, 155.034, 185.32, 243.025, 337.404, 482.963, 797.303", \
            "139.305, 155.12, 185.38, 243.136, 337.609, 483.187, 797.428", \
            "139.541, 155.418, 185.694, 243.524, 338.253, 483.815, 797.81" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00185489, 0.00185663, 0.00185943, 0.00186325, 0.00186833, 0.00187351, 0.00187876", \
            "0.00185214, 0.00185379, 0.00185632, 0.00186032, 0.00186528, 0.00186951, 0.00187524", \
            "0.00184759, 0.00184937, 0.00185222, 0.00185582, 0.00186028, 0.00186534, 0.00186991", \
            "0.001842, 0.00184368, 0.00184641, 0.00185012, 0.00185445, 0.00185927, 0.0018639", \
            "0.00183492, 0.00183661, 0.00183925, 0.00184292, 0.00184718, 0.00185185, 0.00185632", \
            "0.00183024, 0.00183189, 0.00183451, 0.00183802, 0.00184209, 0.00184656, 0.00185076", \
            "0.00184301, 0.00184462, 0.00184711, 0.00185048, 0.00185431, 0.00185817, 0.00186157" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00165132, 0.0016539, 0.00165782, 0.00166285, 0.00166846, 0.00167266, 0.00167511", \
            "0.00164895, 0.00165143, 0.0016551, 0.00166031, 0.00166585, 0.00166915, 0.00167193", \
            "0.00164451, 0.00164713, 0.00165112, 0.00165597, 0.00166105, 0.00166519, 0.00166696", \
            "0.00163832, 0.00164084, 0.00164471, 0.00164969, 0.00165467, 0.0016586, 0.00166049", \
            "0.00162912, 0.00163161, 0.0016354, 0.00164036, 0.00164529, 0.00164913, 0.00165099", \
            "0.00161928, 0.00162171, 0.00162549, 0.00163025, 0.00163498, 0.0016387, 0.00164062", \
            "0.00161532, 0.0016176, 0.00162103, 0.00162533, 0.00162962, 0.00163302, 0.00163495" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00193763;
      rise_capacitance : 0.00193713;
      fall_capacitance : 0.00193813;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("461.2, 459.467, 499.638, 1166.12");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("958.636, 946.863, 919.866, 1105.78");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000730829, 0.000727955, 0.000723217, 0.000717342, 0.000709609, 0.000702445, 0.000701808");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000926372, 0.00092387, 0.0009205, 0.000915811, 0.000907835, 0.000897631, 0.000891711");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00146197;
      rise_capacitance : 0.00147424;
      fall_capacitance : 0.0014497;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "468.03, 481.152, 547.709, 888.652", \
            "437.205, 450.309, 517.026, 857.413", \
            "333.622, 346.414, 413.644, 753.248", \
            "-61.4985, -47.8567, 19.9032, 364.416" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "959.702, 966.075, 1025.35, 1358.95", \
            "919.99, 926.894, 986.458, 1319.35", \
            "804.461, 810.959, 870.389, 1203.74", \
            "537.071, 541.462, 600.966, 930.472" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "60.7023, 50.9174, 108.712, 515.346", \
            "86.1805, 75.8267, 134.216, 538.036", \
            "169.615, 159.864, 196.123, 584.185", \
            "508.555, 489.845, 432.468, 640.443" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-286.021, -291.728, -349.97, -676.446", \
            "-259.801, -265.621, -323.673, -651.171", \
            "-204.033, -210.235, -267.578, -590.454", \
            "-65.6975, -71.1403, -121.297, -417.073" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00136614;
      rise_capacitance : 0.00134168;
      fall_capacitance : 0.00139059;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "490.267, 496.305, 559.447, 894.387", \
            "459.27, 465.624, 528.569, 863.443", \
            "356.3, 361.789, 425.236, 760.265", \
            "-39.0522, -32.746, 31.6025, 368.804" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "943.231, 954.289, 1017.23, 1355.5", \
            "904.104, 915.182, 977.8, 1315.73", \
            "788.262, 798.879, 862.274, 1199.53", \
            "520.236, 530.129, 593.167, 928.278" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "39.2894, 43.3405, 106.906, 514.199", \
            "64.9979, 68.6193, 131.33, 536.83", \
            "149.096, 149.98, 192.645, 582.782", \
            "484.238, 474.735, 424.668, 638.249" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-270.373, -280.784, -342.747, -675.299", \
            "-243.914, -253.909, -315.978, -648.759", \
            "-188.914, -199.253, -260.622, -587.648", \
            "-50.7333, -59.8072, -113.497, -414.879" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00320212;
      rise_capacitance : 0.00318586;
      fall_capacitance : 0.00321838;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "576.742, 604.066, 697.593, 1061.86", \
            "545.765, 572.833, 666.128, 1031.09", \
            "442.692, 469.414, 563.187, 927.269", \
            "48.8628, 74.918, 170.044, 533.355" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "1042.06, 1068.78, 1158.98, 1498.89", \
            "1002.96, 1029.6, 1119.21, 1459.25", \
            "886.534, 914.192, 1003.7, 1344.08", \
            "617.504, 645.348, 735.508, 1075.28" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-0.241982, -34.1126, -126.95, -420.653", \
            "21.7502, -9.76042, -103.386, -400.304", \
            "91.8614, 65.4177, -28.7719, -346.264", \
            "392.582, 367.071, 276.478, -79.1941" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-366.731, -393.596, -483.602, -823.27", \
            "-340.118, -367.424, -456.423, -795.902", \
            "-285.026, -311.271, -400.892, -740.617", \
            "-144.26, -169.36, -259.738, -596.982" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00614095;
      rise_capacitance : 0.0060967;
      fall_capacitance : 0.0061852;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "64.4805, 95.5699, 182.93, 495.211", \
            "33.854, 64.7163, 151.484, 463.02", \
            "-69.1834, -37.9622, 48.4792, 357.491", \
            "-482.368, -453.957, -370.072, -59.0289" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "154.589, 127.529, 47.3133, -272.682", \
            "182.385, 155.107, 75.5368, -244.718", \
            "274.366, 247.722, 169.46, -151.193", \
            "652.586, 622.064, 541.661, 225.774" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("594.206, 617.578, 748.877, 1386.62");
        }
      }
    }
  }
}
