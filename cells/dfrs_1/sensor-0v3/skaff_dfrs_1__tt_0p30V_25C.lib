/* skaff_dfrs_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=d4b8a01057db0f75 figures=c48001586f24c1ac */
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
  cell (skaff_dfrs_1) {
    area : 76.2048;
    cell_leakage_power : 23.8879;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 26.6285;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 20.636;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 23.2978;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 26.0065;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 22.6333;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 16.6409;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 19.298;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 22.0067;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 29.775;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 26.6033;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 29.2633;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 31.9742;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 24.6822;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 24.6761;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 30.6217;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 22.6854;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 19.1753;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 18.8233;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 21.1615;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 21.1695;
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
      max_capacitance : 0.064;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "558.793, 576.432, 605.313, 652.022, 729.563, 858.375, 1082.8", \
            "568.123, 585.714, 614.448, 661.248, 739.306, 867.894, 1090.77", \
            "586.569, 604.19, 633.019, 679.731, 757.821, 886.485, 1110.15", \
            "617.415, 635.018, 663.86, 710.573, 788.69, 917.388, 1141.27", \
            "679.487, 697.092, 725.94, 772.663, 850.796, 979.525, 1203.48", \
            "804.543, 822.159, 851.017, 897.749, 975.893, 1104.64, 1328.65", \
            "1052.02, 1069.63, 1098.51, 1145.23, 1223.38, 1352.15, 1576.17" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "88.3765, 99.3432, 120.13, 160.239, 232.857, 361.429, 635.439", \
            "88.3752, 99.3522, 120.115, 160.229, 232.852, 361.434, 635.454", \
            "88.3745, 99.3638, 120.138, 160.223, 232.864, 361.422, 635.445", \
            "88.3846, 99.3508, 120.137, 160.241, 232.854, 361.429, 635.461", \
            "88.3734, 99.3596, 120.158, 160.256, 232.87, 361.438, 635.449", \
            "88.432, 99.406, 120.173, 160.261, 232.87, 361.427, 635.47", \
            "88.487, 99.47, 120.241, 160.276, 232.879, 361.486, 635.497" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "376.61, 393.366, 421.837, 469.428, 550.283, 689.12, 938.765", \
            "385.992, 402.7, 431.03, 478.708, 560.028, 698.675, 946.881", \
            "404.761, 421.508, 449.942, 497.542, 578.895, 717.61, 966.559", \
            "436.143, 452.903, 481.376, 528.992, 610.385, 749.126, 998.286", \
            "499.178, 515.991, 544.521, 592.193, 673.611, 812.379, 1061.61", \
            "625.398, 642.285, 670.9, 718.642, 800.085, 938.867, 1188.16", \
            "870.206, 887.094, 915.718, 963.46, 1044.88, 1183.65, 1433.01" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "84.8121, 99.1871, 125.71, 175.137, 264.145, 429.315, 775.286", \
            "84.7906, 99.1684, 125.7, 175.126, 264.13, 429.309, 775.286", \
            "84.8518, 99.2296, 125.752, 175.15, 264.145, 429.32, 775.289", \
            "85.0374, 99.3693, 125.87, 175.234, 264.187, 429.335, 775.29", \
            "85.3578, 99.6974, 126.113, 175.403, 264.272, 429.348, 775.303", \
            "85.8379, 100.136, 126.525, 175.674, 264.411, 429.398, 775.317", \
            "85.991, 100.395, 126.816, 175.919, 264.546, 429.437, 775.315" \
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
            "571.101, 591.09, 627.369, 687.365, 788.917, 953.317, 1207", \
            "578.252, 598.053, 634.301, 694.322, 796.09, 960.222, 1213.15", \
            "593.469, 613.158, 649.303, 709.325, 811.134, 975.387, 1228.71", \
            "618.373, 638.065, 674.061, 734.089, 835.91, 1000.21, 1253.64", \
            "667.842, 687.535, 723.357, 783.387, 885.206, 1049.55, 1303.06", \
            "766.908, 786.595, 821.483, 881.513, 983.356, 1147.89, 1401.49", \
            "966.731, 986.399, 1019.62, 1077.54, 1179.41, 1344.36, 1598.11" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "122.046, 137.712, 168.106, 226.97, 328.092, 480.386, 797.382", \
            "122.051, 137.714, 168.108, 226.972, 328.087, 480.391, 797.375", \
            "122.046, 137.714, 168.118, 226.981, 328.096, 480.391, 797.365", \
            "122.068, 137.714, 168.117, 226.99, 328.119, 480.421, 797.378", \
            "122.084, 137.759, 168.165, 227.045, 328.213, 480.53, 797.448", \
            "122.264, 137.911, 168.321, 227.257, 328.582, 480.94, 797.726", \
            "122.677, 138.344, 168.818, 227.764, 329.422, 481.864, 798.308" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1020.57, 1049.08, 1094.12, 1158.21, 1247.46, 1425.33, 1657.38", \
            "1029.75, 1058.22, 1103.13, 1167.31, 1257.04, 1434.66, 1665.31", \
            "1047.88, 1076.38, 1121.37, 1185.49, 1275.24, 1452.94, 1684.3", \
            "1078.01, 1106.49, 1151.5, 1215.6, 1305.39, 1483.11, 1714.67", \
            "1138.25, 1166.72, 1211.73, 1275.85, 1365.6, 1543.34, 1774.96", \
            "1259.04, 1287.5, 1332.52, 1396.64, 1486.18, 1663.93, 1895.6", \
            "1501.24, 1529.75, 1574.74, 1638.86, 1727.87, 1905.65, 2137.34" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "154.959, 170.858, 200.582, 257.64, 352.338, 455.908, 672.323", \
            "154.949, 170.86, 200.584, 257.639, 352.337, 455.908, 672.339", \
            "154.96, 170.837, 200.59, 257.644, 352.334, 455.91, 672.344", \
            "154.962, 170.874, 200.584, 257.645, 352.339, 455.911, 672.341", \
            "154.965, 170.895, 200.597, 257.645, 352.333, 455.906, 672.363", \
            "155.047, 170.942, 200.629, 257.663, 352.341, 455.93, 672.359", \
            "155.087, 170.929, 200.617, 257.668, 352.345, 455.952, 672.423" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00191906, 0.00192057, 0.0019233, 0.00192753, 0.00193263, 0.00193851, 0.00194389", \
            "0.00191623, 0.00191763, 0.00192032, 0.00192455, 0.00193002, 0.0019347, 0.00194038", \
            "0.00191171, 0.00191314, 0.00191596, 0.00191998, 0.00192497, 0.00193036, 0.0019352", \
            "0.00190576, 0.00190726, 0.00190989, 0.00191403, 0.00191888, 0.00192403, 0.00192864", \
            "0.00189782, 0.00189927, 0.00190184, 0.00190596, 0.00191076, 0.00191573, 0.00192036", \
            "0.00189162, 0.001893, 0.00189559, 0.00189954, 0.00190414, 0.00190889, 0.00191334", \
            "0.00190359, 0.00190494, 0.00190739, 0.00191123, 0.00191558, 0.0019198, 0.00192338" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00186381, 0.00186653, 0.00187078, 0.00187628, 0.00188183, 0.00188662, 0.00188917", \
            "0.00186134, 0.00186397, 0.00186818, 0.00187369, 0.00187961, 0.00188327, 0.00188594", \
            "0.00185718, 0.00185984, 0.00186419, 0.0018695, 0.00187496, 0.00187932, 0.0018813", \
            "0.00185108, 0.00185382, 0.00185797, 0.00186342, 0.00186876, 0.00187293, 0.0018747", \
            "0.00184178, 0.00184445, 0.00184857, 0.001854, 0.00185929, 0.00186332, 0.00186528", \
            "0.00183132, 0.00183391, 0.00183805, 0.00184329, 0.00184836, 0.00185227, 0.00185431", \
            "0.00182652, 0.00182898, 0.00183276, 0.00183755, 0.00184221, 0.00184586, 0.0018479" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00193905;
      rise_capacitance : 0.00193868;
      fall_capacitance : 0.00193942;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("436.396, 436.012, 474.822, 1178.24");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("591.047, 581.35, 568.628, 1060.97");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000745242, 0.000742351, 0.000737861, 0.00073191, 0.000723702, 0.000715249, 0.00071289");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000928039, 0.000925511, 0.000922274, 0.000917175, 0.000908374, 0.000896401, 0.000888302");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00136687;
      rise_capacitance : 0.00142068;
      fall_capacitance : 0.00131307;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "203.424, 216.537, 291.813, 647.042", \
            "172.212, 185.204, 259.844, 615.492", \
            "59.2016, 72.8086, 152.55, 512.62", \
            "-298.978, -285.8, -218.041, 126.958" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "426.352, 438.54, 513.695, 875.116", \
            "389.088, 401.185, 476.059, 837.23", \
            "284.662, 296.61, 372.589, 734.174", \
            "194.331, 197.248, 235.829, 539.07" \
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
            "142.074, 118.151, 116.774, 456.651", \
            "168.09, 144.168, 145.68, 478.738", \
            "255.795, 231.079, 211.094, 515.224", \
            "599.822, 574.496, 500.492, 556.971" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-56.9987, -68.5342, -143.892, -321.55", \
            "-40.8515, -47.5157, -118.583, -302.166", \
            "-2.02757, -11.3728, -63.3763, -261.618", \
            "140.147, 134.847, 85.5809, -124.766" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00442476;
      rise_capacitance : 0.0043516;
      fall_capacitance : 0.00449792;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "30.6751, 59.2841, 148.401, 482.004", \
            "-0.584247, 28.6174, 116.661, 450.393", \
            "-104.769, -76.3925, 12.4198, 345.753", \
            "-502.655, -476.377, -389.46, -57.1766" \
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
            "149.477, 121.514, 49.1275, -266.537", \
            "177.788, 149.567, 77.4524, -238.296", \
            "269.819, 242.05, 169.402, -145.232", \
            "640.931, 610.348, 533.607, 223.775" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("512.488, 532.304, 640.43, 1158.52");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.0012299;
      rise_capacitance : 0.00122867;
      fall_capacitance : 0.00123112;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "492.983, 521.792, 614.714, 990.872", \
            "456.091, 484.878, 577.921, 954.124", \
            "354.781, 382.181, 475.661, 851.962", \
            "65.3984, 93.4685, 187.131, 560.991" \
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
            "-222.344, -250.174, -343.224, -719.246", \
            "-194.252, -222.101, -315.579, -691.413", \
            "-105.588, -133.147, -226.669, -600.961", \
            "237.314, 208.436, 114.8, -260.675" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("793.41, 788.332, 815.883, 1298.81");
        }
      }
    }
  }
}
