/* skaff_dfre_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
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
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 20.2862;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 16.1767;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 16.1698;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 16.7911;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 17.1094;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 19.1031;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 19.0943;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 18.1616;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 18.1694;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 19.7579;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 19.7601;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 25.2486;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 20.6844;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 22.679;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 22.6751;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 21.7405;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 21.7454;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 20.4642;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 25.87;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 22.2448;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 19.5383;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 18.0373;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 20.7468;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 27.08;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 17.8219;
    }
    ff (IQ,IQN) {
      next_state : "(DE&D)|(!DE&IQ)";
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
            "562.6, 579.709, 607.826, 653.34, 729.308, 860.935, 1090.04", \
            "570.498, 587.517, 615.204, 658.488, 734.576, 868.223, 1097.74", \
            "588.544, 605.863, 633.9, 678.274, 754.472, 882.689, 1114.83", \
            "619.574, 636.553, 664.93, 710.174, 786.102, 916.958, 1142.17", \
            "681.974, 699.313, 727.2, 772.844, 848.602, 980.068, 1208.22", \
            "807.124, 824.452, 852.869, 898.454, 974.582, 1106.27, 1335.61", \
            "1053.88, 1071.8, 1099.3, 1145.39, 1221.58, 1353.14, 1582.79" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.8, 101.29, 121, 159.37, 234.49, 370.91, 645.93", \
            "90.68, 100.93, 121.02, 159.56, 234.58, 371.25, 645.9", \
            "90.87, 101.39, 120.92, 159.73, 234.35, 371.07, 645.94", \
            "91.07, 101.68, 120.99, 159.6, 234.7, 371.01, 645.92", \
            "91.93, 101.09, 121.44, 159.57, 234.81, 371.2, 645.97", \
            "91.72, 102.76, 121.96, 160.45, 234.74, 371.65, 646.52", \
            "96.36, 105.46, 124.61, 163.07, 236.68, 372.42, 646.45" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "434.334, 455.629, 490.161, 544.334, 631.641, 780.494, 1035.6", \
            "442.043, 463.238, 497.31, 549.453, 637.21, 787.713, 1043.12", \
            "459.71, 481.106, 515.538, 568.731, 656.348, 802.251, 1060.46", \
            "490.404, 511.779, 546.411, 600.474, 688.021, 836.614, 1087.52", \
            "553.44, 574.816, 609.457, 663.81, 751.287, 900.64, 1155.05", \
            "680.002, 701.518, 736.449, 791.213, 879.339, 1028.99, 1284.4", \
            "924.007, 945.122, 980.254, 1035.22, 1124.14, 1274.7, 1531.9" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "118.52, 132.3, 157.85, 204.48, 294.97, 460.11, 798.6", \
            "118.52, 132.54, 157.52, 204.59, 295.19, 460.1, 798.5", \
            "118.02, 132.29, 157.54, 204.35, 295.18, 460.2, 798.7", \
            "118.23, 132.52, 157.35, 204.58, 295.03, 460.1, 798.5", \
            "118.24, 132.74, 157.4, 204.97, 295.3, 459.9, 798.7", \
            "120.1, 134, 158.4, 206, 295.7, 460.2, 799", \
            "123, 135.1, 161.8, 206.9, 297, 461.2, 799.3" \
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
            "673.754, 696.762, 735.28, 796.714, 886.284, 1027.72, 1281.5", \
            "680.602, 703.411, 741.428, 800.763, 890.932, 1033.97, 1288.25", \
            "697.598, 720.607, 759.024, 819.259, 909.128, 1047.07, 1303.55", \
            "726.925, 750.034, 788.651, 849.586, 939.256, 1079.79, 1328.57", \
            "786.78, 809.689, 848.206, 909.341, 998.71, 1139.55, 1391.13", \
            "906.489, 929.597, 968.015, 1029.35, 1119.12, 1259.96, 1512.74", \
            "1148.01, 1171.22, 1209.53, 1270.47, 1360.74, 1501.68, 1755.05" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "135.9, 150.3, 177.6, 231.1, 333.3, 495.7, 815.6", \
            "135.5, 150, 177.5, 231.1, 333.4, 495.7, 815.6", \
            "135.8, 150.3, 177.7, 231.3, 333.3, 495.7, 815.4", \
            "136.2, 150.5, 177.6, 231.2, 333.4, 495.7, 815.8", \
            "136.6, 151, 177.8, 231.5, 333.7, 496, 815.6", \
            "137.6, 151.3, 179, 232.1, 333.8, 496.4, 815.9", \
            "140.5, 153.1, 181.1, 233.8, 335.1, 497.4, 816.6" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00197773, 0.00197915, 0.00198117, 0.00198362, 0.00198671, 0.00199145, 0.00199801", \
            "0.00197361, 0.00197497, 0.00197642, 0.00197991, 0.00198162, 0.00198764, 0.0019932", \
            "0.00196701, 0.0019677, 0.00196927, 0.00197023, 0.00197688, 0.00197667, 0.00198476", \
            "0.00196032, 0.00196353, 0.00196349, 0.00196352, 0.00197108, 0.00196464, 0.00196609", \
            "0.00195107, 0.00195336, 0.00195692, 0.00195914, 0.00195653, 0.00197219, 0.00196232", \
            "0.00194995, 0.00195193, 0.00194402, 0.00195623, 0.00195286, 0.00195356, 0.00196703", \
            "0.00194441, 0.0019434, 0.00194008, 0.00194977, 0.00194767, 0.00193839, 0.00193957" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00169743, 0.00169986, 0.00170298, 0.00170686, 0.00171009, 0.00171581, 0.00171756", \
            "0.00169383, 0.00169555, 0.00169806, 0.00170332, 0.00170624, 0.00171223, 0.00171311", \
            "0.00168695, 0.00168882, 0.00169213, 0.00169412, 0.00170112, 0.0017004, 0.00170585", \
            "0.00168014, 0.00168241, 0.00168593, 0.00168704, 0.00169684, 0.00168747, 0.00168855", \
            "0.00167224, 0.00167419, 0.00167665, 0.00168062, 0.00167905, 0.00169607, 0.00168083", \
            "0.00166703, 0.00167013, 0.0016723, 0.00167534, 0.00167335, 0.00167734, 0.00169009", \
            "0.00164042, 0.00164263, 0.00164362, 0.00165175, 0.00164885, 0.00164072, 0.00163996" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00287153;
      rise_capacitance : 0.00288345;
      fall_capacitance : 0.00285961;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("499.813, 498.354, 523.947, 1165.45");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("923.018, 916.358, 898.61, 1101.8");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.00071006, 0.000706517, 0.000699586, 0.000693314, 0.000686223, 0.000684239, 0.00067648");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000925871, 0.000924544, 0.000917773, 0.000910049, 0.000906026, 0.000894268, 0.000892312");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00432818;
      rise_capacitance : 0.00367891;
      fall_capacitance : 0.00497744;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "487.284, 492.438, 556.289, 891.483", \
            "458.418, 464.103, 527.633, 862.207", \
            "354.977, 359.625, 423.769, 758.835", \
            "-37.0724, -31.9349, 31.8506, 371.842" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "918.395, 927.747, 991.317, 1328.6", \
            "886.014, 895.757, 958.659, 1293.4", \
            "777.002, 785.888, 850.26, 1188.47", \
            "517.047, 526.942, 589.417, 926.785" \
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
            "33.294, 38.4479, 92.7838, 487.901", \
            "57.5991, 64.7317, 115.975, 488.872", \
            "145.158, 145.398, 182.193, 559.968", \
            "476.849, 470.094, 420.804, 625.631" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-266.319, -276.087, -338.28, -672.557", \
            "-242.126, -252.286, -317.182, -645.444", \
            "-186.517, -196.695, -258.205, -586.62", \
            "-46.4853, -54.1321, -109.651, -410.261" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00360175;
      rise_capacitance : 0.003529;
      fall_capacitance : 0.00367451;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "950.021, 975.97, 1069.11, 1430.66", \
            "917.302, 943.876, 1036.98, 1395.18", \
            "808.479, 833.385, 927.743, 1289.98", \
            "550.03, 572.77, 666.039, 1032.08" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "462.733, 478.536, 554.307, 862.638", \
            "436.653, 451.838, 529.232, 840.453", \
            "343.902, 358.422, 434.365, 742.519", \
            "0.308687, 13.893, 89.6112, 396.032" \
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
            "-623.359, -649.271, -742.588, -1105.97", \
            "-591.73, -618.838, -712.511, -1080.52", \
            "-500.704, -526.162, -619.796, -984.527", \
            "-353.23, -378.281, -471.539, -827.18" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-41.6094, -58.8667, -136.621, -307.187", \
            "-19.0327, -33.3928, -112.591, -302.818", \
            "58.3046, 41.9888, -32.3771, -228.594", \
            "343.817, 331.493, 253.416, -26.0707" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00723659;
      rise_capacitance : 0.00683184;
      fall_capacitance : 0.00764133;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "59.503, 88.4087, 177.25, 489.132", \
            "31.7291, 61.2263, 148.821, 458.204", \
            "-72.2943, -43.7925, 44.9599, 353.677", \
            "-482.347, -456.681, -371.295, -59.305" \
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
            "153.139, 127.508, 45.7137, -273.904", \
            "179.575, 153.893, 72.286, -251.541", \
            "273.98, 248.808, 168.286, -153.364", \
            "651.661, 625.462, 541.04, 224.365" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("637.707, 659.958, 787.083, 1418.95");
        }
      }
    }
  }
}
