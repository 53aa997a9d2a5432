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
            "562.6, 579.713, 607.83, 653.342, 729.307, 860.936, 1090.05", \
            "570.498, 587.521, 615.198, 658.46, 736.675, 868.224, 1097.72", \
            "588.544, 605.867, 633.904, 678.266, 754.481, 882.59, 1114.83", \
            "619.574, 636.557, 664.923, 710.176, 786.101, 916.93, 1142.29", \
            "681.974, 699.307, 727.203, 772.846, 848.601, 980.05, 1208.31", \
            "807.124, 824.457, 852.873, 898.456, 974.59, 1106.26, 1335.64", \
            "1053.88, 1071.81, 1099.3, 1145.38, 1221.57, 1353.41, 1582.77" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.8, 101.3, 120.98, 159.38, 234.5, 370.91, 645.89", \
            "90.68, 100.92, 121.03, 159.56, 234.58, 371.25, 645.95", \
            "90.87, 101.39, 120.92, 159.74, 234.31, 371.1, 645.87", \
            "91.07, 101.67, 120.98, 159.61, 234.71, 371.04, 645.97", \
            "91.93, 101.1, 121.45, 159.56, 234.81, 371.25, 646.16", \
            "91.72, 102.77, 121.97, 160.45, 234.7, 371.68, 646.53", \
            "96.36, 105.46, 124.61, 163.08, 236.68, 371.92, 646.52" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "460.824, 478.549, 507.321, 555.713, 640.048, 787.528, 1041.11", \
            "459.513, 478.888, 509.989, 559.202, 645.207, 794.547, 1048.93", \
            "469.2, 490.316, 524.237, 576.66, 663.635, 808.585, 1065.47", \
            "496.644, 518.109, 553.09, 607.073, 694.388, 842.248, 1092.53", \
            "558.07, 579.555, 614.257, 668.899, 756.284, 905.274, 1158.85", \
            "682.902, 704.658, 739.669, 794.591, 882.737, 1032.33, 1287.21", \
            "925.507, 946.762, 981.974, 1037.1, 1126.14, 1277.13, 1533.61" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "126.46, 138.2, 160.91, 205.97, 295.63, 460.4, 798.7", \
            "123.99, 136.82, 160.37, 205.73, 295.5, 460.3, 798.6", \
            "121.7, 135.06, 159.43, 205.49, 295.56, 460.4, 798.7", \
            "120.35, 134.18, 158.89, 205.55, 295.55, 460.3, 798.6", \
            "120.23, 133.91, 158.9, 205.59, 295.5, 460.2, 798.8", \
            "121.1, 134.9, 159.3, 206.5, 295.7, 460.4, 798.9", \
            "123.7, 135.4, 162.3, 207.4, 297.4, 460.8, 799.3" \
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
            "673.754, 696.731, 735.285, 796.693, 886.31, 1027.74, 1281.51", \
            "680.602, 703.479, 741.433, 800.741, 890.958, 1033.99, 1288.26", \
            "697.598, 720.675, 759.029, 819.238, 909.154, 1046.99, 1303.55", \
            "726.925, 750.002, 788.657, 849.665, 939.281, 1079.71, 1330.98", \
            "786.78, 809.757, 848.011, 909.319, 998.636, 1139.57, 1391.63", \
            "906.489, 929.566, 968.02, 1029.33, 1119.14, 1259.88, 1512.64", \
            "1148.01, 1171.18, 1209.54, 1270.45, 1360.66, 1502, 1755.06" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "135.9, 150.3, 177.5, 231.1, 333.4, 495.6, 815.5", \
            "135.5, 150, 177.4, 231.1, 333.5, 495.7, 815.6", \
            "135.8, 150.4, 177.7, 231.3, 333.4, 495.6, 815.5", \
            "136.2, 150.6, 177.6, 231.2, 333.3, 495.8, 815.6", \
            "136.6, 151, 177.8, 231.6, 333.7, 496.1, 815.9", \
            "137.6, 151.2, 179, 232, 333.8, 496.5, 816", \
            "140.5, 153.1, 181, 233.8, 335.1, 497, 816.5" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00197773, 0.00197915, 0.00198117, 0.00198362, 0.00198669, 0.00199145, 0.00199776", \
            "0.00197361, 0.00197497, 0.0019764, 0.00197988, 0.00198017, 0.00198751, 0.00199299", \
            "0.00196701, 0.0019677, 0.00196928, 0.0019702, 0.00197685, 0.00197739, 0.00198445", \
            "0.00196032, 0.00196352, 0.00196348, 0.00196348, 0.00197112, 0.0019645, 0.00197916", \
            "0.00195107, 0.00195239, 0.00195697, 0.00195927, 0.00195634, 0.00197209, 0.00195844", \
            "0.00194995, 0.00195193, 0.00195316, 0.00195624, 0.00195291, 0.00195377, 0.00196672", \
            "0.00194441, 0.0019434, 0.00194006, 0.00194985, 0.00194759, 0.00194607, 0.00194001" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00176712, 0.00175367, 0.00173399, 0.00171863, 0.00171598, 0.00172051, 0.00172188", \
            "0.00174381, 0.00173336, 0.00171964, 0.00171272, 0.0017118, 0.001717, 0.00171102", \
            "0.00171063, 0.00170694, 0.00170361, 0.00170074, 0.00170633, 0.00170584, 0.00170943", \
            "0.00168883, 0.00169177, 0.00169077, 0.00169547, 0.00170143, 0.00169191, 0.00170351", \
            "0.00167656, 0.00167856, 0.00168269, 0.00168475, 0.00168281, 0.00170002, 0.00168309", \
            "0.00167003, 0.00167338, 0.00167549, 0.00167815, 0.00167617, 0.00167818, 0.00169286", \
            "0.0016425, 0.00164475, 0.00164956, 0.00164921, 0.00165103, 0.00164677, 0.0016419" \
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
          values ("529.214, 515.959, 529.175, 1166.54");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("863.803, 892.885, 887.574, 1100.7");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000710132, 0.000706568, 0.000699616, 0.000693335, 0.000686238, 0.000684248, 0.000676483");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.00092588, 0.000924553, 0.000917781, 0.000910057, 0.000906035, 0.000894274, 0.000892316");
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
            "859.721, 869.098, 932.85, 1270.17", \
            "862.435, 872.169, 935.216, 1271.65", \
            "765.927, 775.066, 839.664, 1176.68", \
            "514.848, 524.706, 587.06, 923.939" \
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
            "16.6488, 21.0703, 41.7499, 392.49", \
            "52.1577, 58.599, 102.122, 459.349", \
            "142.826, 143.595, 176.233, 545.466", \
            "476.849, 470.094, 420.804, 619.939" \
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
            "890.93, 916.886, 1010.14, 1372.23", \
            "894.176, 920.288, 1012.47, 1373.43", \
            "797.404, 822.563, 917.147, 1279.1", \
            "547.831, 570.534, 664.86, 1029.24" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "458.988, 474.192, 550.839, 860.42", \
            "433.025, 448.064, 526.035, 838.899", \
            "340.987, 355.416, 432.378, 740.707", \
            "-0.790755, 12.7752, 88.4324, 396.032" \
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
            "-500.704, -525.561, -619.796, -984.527", \
            "-353.23, -378.281, -471.539, -827.18" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-63.2482, -80.1543, -158.918, -380.409", \
            "-25.3809, -39.5256, -120.05, -326.903", \
            "55.39, 39.584, -35.6883, -239.471", \
            "343.817, 330.375, 253.416, -27.4936" \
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
