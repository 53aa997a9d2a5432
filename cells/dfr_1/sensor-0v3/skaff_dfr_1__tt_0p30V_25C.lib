/* skaff_dfr_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=1c17a7616890cd32 figures=587372f97e6acef0 */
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
  cell (skaff_dfr_1) {
    area : 61.6896;
    cell_leakage_power : 18.9274;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 15.2697;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 14.9489;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 17.2558;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 17.2638;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 18.8427;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 23.3993;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 20.8396;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 20.8335;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 18.6253;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 21.3347;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 22.5358;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 15.98;
    }
    ff (IQ,IQN) {
      next_state : "D";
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
            "560.08, 577.685, 606.836, 654.55, 733.824, 861.088, 1088.01", \
            "569.433, 586.997, 616.015, 663.771, 743.541, 870.585, 1096.07", \
            "587.882, 605.455, 634.544, 682.256, 762.061, 889.184, 1115.29", \
            "618.722, 636.296, 665.402, 713.105, 792.936, 920.103, 1146.47", \
            "680.817, 698.385, 727.495, 775.21, 855.055, 982.252, 1208.72", \
            "805.917, 823.49, 852.605, 900.331, 980.188, 1107.41, 1333.92", \
            "1053.47, 1071.05, 1100.18, 1147.91, 1227.77, 1355.01, 1581.52" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.2942, 101.681, 123.366, 164.834, 235.439, 364.731, 637.238", \
            "90.2838, 101.678, 123.386, 164.83, 235.434, 364.741, 637.217", \
            "90.2896, 101.676, 123.377, 164.834, 235.43, 364.728, 637.233", \
            "90.2927, 101.691, 123.37, 164.833, 235.43, 364.738, 637.24", \
            "90.3098, 101.697, 123.372, 164.84, 235.443, 364.75, 637.25", \
            "90.363, 101.716, 123.401, 164.87, 235.448, 364.761, 637.241", \
            "90.391, 101.768, 123.488, 164.883, 235.49, 364.781, 637.247" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "400.103, 420.461, 454.647, 510.437, 601.918, 748.507, 1001.85", \
            "409.408, 429.727, 463.792, 519.616, 611.472, 757.916, 1010.08", \
            "428.407, 448.759, 482.901, 538.702, 630.597, 777.105, 1029.77", \
            "460.421, 480.819, 515.039, 570.87, 662.809, 809.351, 1062.26", \
            "524.869, 545.379, 579.715, 635.644, 727.642, 874.212, 1127.22", \
            "653.45, 674.132, 708.65, 764.727, 856.796, 1003.4, 1256.47", \
            "900.918, 921.725, 956.391, 1012.58, 1104.68, 1251.29, 1504.4" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "106.54, 123.077, 152.635, 205.568, 293.844, 452.647, 787.602", \
            "106.483, 123.029, 152.591, 205.547, 293.809, 452.643, 787.607", \
            "106.628, 123.16, 152.7, 205.598, 293.839, 452.657, 787.613", \
            "107.002, 123.495, 152.954, 205.769, 293.931, 452.669, 787.608", \
            "107.793, 124.192, 153.512, 206.131, 294.109, 452.741, 787.626", \
            "109.032, 125.294, 154.364, 206.696, 294.387, 452.848, 787.631", \
            "110.121, 126.329, 155.323, 207.424, 294.761, 452.943, 787.636" \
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
            "675.24, 698.993, 738.958, 803.205, 895.28, 1033.78, 1283.15", \
            "683.515, 707.238, 747.094, 811.39, 903.92, 1042.17, 1290.22", \
            "700.654, 724.393, 764.305, 828.571, 921.141, 1059.51, 1308.18", \
            "729.768, 753.503, 793.436, 857.694, 950.29, 1088.71, 1337.68", \
            "788.783, 812.516, 852.45, 916.707, 1009.31, 1147.75, 1396.85", \
            "908.217, 931.949, 971.885, 1036.13, 1128.72, 1267.13, 1516.27", \
            "1149.06, 1172.79, 1212.7, 1276.9, 1369.49, 1507.85, 1756.96" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "138.815, 155.048, 186.073, 244.678, 335.411, 478.716, 792.895", \
            "138.831, 155.043, 186.072, 244.682, 335.41, 478.7, 792.878", \
            "138.829, 155.064, 186.077, 244.68, 335.407, 478.679, 792.852", \
            "138.832, 155.07, 186.078, 244.688, 335.412, 478.67, 792.825", \
            "138.877, 155.076, 186.102, 244.71, 335.453, 478.723, 792.853", \
            "138.945, 155.188, 186.198, 244.838, 335.71, 478.973, 792.969", \
            "139.239, 155.452, 186.569, 245.28, 336.471, 479.679, 793.372" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.0018044, 0.0018062, 0.00180904, 0.00181285, 0.00181726, 0.00182301, 0.00182822", \
            "0.00180164, 0.00180334, 0.00180593, 0.00180992, 0.00181483, 0.00181917, 0.0018247", \
            "0.00179711, 0.00179893, 0.00180183, 0.00180543, 0.00180987, 0.00181492, 0.00181995", \
            "0.00179147, 0.0017932, 0.00179598, 0.00179969, 0.00180398, 0.00180882, 0.00181322", \
            "0.00178406, 0.00178579, 0.00178847, 0.00179212, 0.00179638, 0.00180101, 0.00180547", \
            "0.001779, 0.00178069, 0.00178336, 0.00178686, 0.0017909, 0.00179532, 0.00179956", \
            "0.00179288, 0.00179455, 0.00179709, 0.00180045, 0.00180421, 0.00180809, 0.00181152" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00161679, 0.00161947, 0.0016235, 0.00162858, 0.00163356, 0.00163825, 0.00164066", \
            "0.00161435, 0.00161694, 0.00162074, 0.001626, 0.00163146, 0.00163484, 0.0016374", \
            "0.00160998, 0.00161269, 0.00161678, 0.00162169, 0.00162673, 0.00163082, 0.00163298", \
            "0.00160384, 0.00160644, 0.00161043, 0.00161546, 0.00162039, 0.00162426, 0.00162584", \
            "0.00159432, 0.0015969, 0.0016008, 0.00160577, 0.00161069, 0.00161443, 0.0016162", \
            "0.00158351, 0.00158605, 0.00158991, 0.00159472, 0.0015994, 0.00160302, 0.0016049", \
            "0.00157814, 0.00158052, 0.00158404, 0.00158838, 0.00159261, 0.00159598, 0.00159794" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00193753;
      rise_capacitance : 0.00193714;
      fall_capacitance : 0.00193792;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("418.845, 418.456, 482.001, 1176.09");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("711.13, 698.479, 674.57, 1077.36");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000745303, 0.000742469, 0.000737845, 0.000731987, 0.00072377, 0.000715339, 0.000713053");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000927108, 0.000924653, 0.000921223, 0.000916313, 0.000907544, 0.000895591, 0.000887546");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0013748;
      rise_capacitance : 0.00140914;
      fall_capacitance : 0.00134047;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "165.969, 179.13, 254.58, 608.295", \
            "134.629, 146.879, 222.95, 577.018", \
            "20.5061, 34.5958, 117.032, 475.805", \
            "-321.512, -308.524, -243.327, 94.599" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "536.169, 548.28, 624.252, 990.574", \
            "497.761, 510.323, 585.956, 952.402", \
            "386.865, 398.37, 474.328, 840.895", \
            "254.67, 258.185, 298.792, 614.626" \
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
            "157.234, 136.08, 154.861, 566.093", \
            "183.444, 161.551, 179.534, 590.17", \
            "271.284, 248.95, 251.864, 641.932", \
            "620.827, 597.546, 529.986, 743.588" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-66.2052, -77.993, -153.35, -399.362", \
            "-46.2751, -55.7932, -128.588, -374.239", \
            "-18.3447, -25.8036, -76.4306, -326.961", \
            "111.991, 106.398, 56.1203, -186.756" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00573895;
      rise_capacitance : 0.00568463;
      fall_capacitance : 0.00579326;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "12.6129, 41.7523, 130.754, 463.649", \
            "-19.1064, 10.7009, 99.7015, 432.176", \
            "-122.147, -93.9891, -4.77305, 328.365", \
            "-516.067, -489.871, -403.232, -72.1607" \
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
            "150.638, 123.438, 50.9188, -265.048", \
            "179.026, 150.729, 78.4313, -236.639", \
            "271.284, 243.455, 170.66, -144.416", \
            "641.405, 610.769, 535.837, 225.755" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("551.589, 578.083, 714.012, 1377.96");
        }
      }
    }
  }
}
