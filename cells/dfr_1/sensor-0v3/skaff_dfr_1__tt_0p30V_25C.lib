/* skaff_dfr_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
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
            "563.701, 581.403, 610.719, 658.46, 738.053, 865.059, 1090.77", \
            "571.884, 589.396, 618.172, 664.143, 743.536, 872.262, 1098.47", \
            "589.86, 607.503, 636.718, 683.65, 763.052, 887.718, 1115.69", \
            "620.76, 638.353, 667.779, 715.38, 794.863, 921.328, 1143.92", \
            "683.22, 700.823, 729.969, 777.85, 857.233, 984.298, 1209.36", \
            "808.351, 825.854, 855.48, 903.221, 982.784, 1110.3, 1336.14", \
            "1054.67, 1072.96, 1101.65, 1149.85, 1229.47, 1357.15, 1582.83" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "92.18, 103.49, 124.81, 165.76, 236.44, 365.52, 637.95", \
            "92.24, 103.51, 125.02, 166.12, 236.38, 365.41, 638.1", \
            "92.38, 103.68, 125.27, 165.93, 236.51, 365.5, 638.13", \
            "92.2, 103.94, 125.13, 166.26, 236.64, 365.69, 638.38", \
            "92.57, 104.03, 125.18, 166.39, 236.87, 365.58, 638.16", \
            "95.09, 104.37, 125.67, 166.55, 237.32, 365.65, 638.67", \
            "97.51, 107.91, 127.93, 168.61, 238.71, 366.7, 638.37" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "407.804, 428.5, 462.921, 518.595, 609.602, 754.585, 1005.67", \
            "415.963, 436.579, 470.661, 524.774, 615.501, 761.995, 1013.58", \
            "434.072, 454.858, 489.33, 544.233, 634.99, 778.014, 1031.3", \
            "465.681, 486.086, 520.838, 576.552, 667.628, 812.312, 1059.6", \
            "529.657, 550.413, 584.815, 640.778, 731.815, 877.109, 1127.1", \
            "657.27, 678.326, 713.038, 769.161, 860.608, 1006.3, 1257.29", \
            "902.957, 923.813, 958.424, 1014.75, 1106.89, 1253.59, 1505.58" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "110.38, 126.57, 155.78, 207.76, 295.03, 453.18, 788", \
            "110.6, 126.68, 155.51, 207.73, 294.87, 453.28, 788.2", \
            "110.37, 126.64, 155.62, 207.62, 295.05, 453.3, 788.4", \
            "110.8, 126.63, 155.57, 207.75, 295.03, 453.4, 788.3", \
            "111.03, 127.06, 156.34, 208.1, 295.4, 453.6, 788.6", \
            "112.9, 127.8, 157.4, 208.5, 295.8, 453.7, 788.8", \
            "114.3, 132, 159.5, 211, 296.8, 454.7, 789.4" \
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
            "672.494, 696.298, 736.107, 799.925, 892.16, 1031.23, 1281.37", \
            "679.542, 703.147, 742.555, 804.673, 896.709, 1037.58, 1287.92", \
            "696.439, 720.243, 760.052, 823.07, 915.005, 1051.58, 1303.52", \
            "726.033, 749.538, 789.547, 853.264, 945.3, 1083.67, 1329.61", \
            "785.722, 809.427, 849.036, 912.953, 1004.89, 1143.66, 1391.6", \
            "905.701, 929.305, 969.214, 1032.73, 1125.27, 1264.04, 1512.48", \
            "1147.06, 1170.96, 1210.67, 1273.99, 1366.82, 1505.79, 1754.84" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "139.5, 155.5, 186.5, 244.9, 335.7, 479.1, 793.8", \
            "139.5, 155.7, 186.5, 245, 335.7, 479.2, 793.9", \
            "139.7, 155.8, 186.4, 245.1, 335.7, 479.3, 794", \
            "139.7, 156.1, 186.9, 245.3, 335.7, 479.2, 794.2", \
            "140.2, 155.8, 187.2, 245.4, 336.1, 479.4, 794.4", \
            "141, 157.4, 187.3, 246.1, 336.7, 480, 794.5", \
            "143.9, 159.2, 188.3, 247.8, 337.9, 481.2, 795.3" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.0018148, 0.00181662, 0.00181926, 0.00182153, 0.00182559, 0.00182774, 0.00183258", \
            "0.00181129, 0.00181293, 0.00181429, 0.00181663, 0.00182113, 0.00182599, 0.0018314", \
            "0.00180452, 0.00180529, 0.00180733, 0.00180922, 0.00181535, 0.00181389, 0.00182675", \
            "0.00179714, 0.00179874, 0.0018022, 0.00180229, 0.00180925, 0.00180419, 0.00181037", \
            "0.00178847, 0.00179121, 0.00179282, 0.00179712, 0.00179542, 0.00181052, 0.00179637", \
            "0.001788, 0.00179043, 0.0017935, 0.00179148, 0.00179281, 0.00179058, 0.00180295", \
            "0.00178679, 0.00178696, 0.00178433, 0.00178749, 0.00178216, 0.00177557, 0.00177977" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00162121, 0.00162399, 0.00162775, 0.00163117, 0.00163667, 0.00164161, 0.00164844", \
            "0.00161779, 0.0016199, 0.00162295, 0.00162768, 0.00163326, 0.00163805, 0.00164407", \
            "0.00161116, 0.00161322, 0.00161711, 0.00161991, 0.00162619, 0.00162632, 0.00163693", \
            "0.00160446, 0.00160658, 0.00161124, 0.00161292, 0.00162165, 0.00161387, 0.00161401", \
            "0.00159531, 0.00159803, 0.00160188, 0.00160574, 0.00160542, 0.00162161, 0.00161206", \
            "0.00159079, 0.00159198, 0.00159505, 0.00159994, 0.00159776, 0.00159802, 0.00161938", \
            "0.00156573, 0.00156613, 0.00156588, 0.00156817, 0.00157632, 0.00156155, 0.00155749" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00287286;
      rise_capacitance : 0.00288579;
      fall_capacitance : 0.00285993;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("429.838, 429.753, 485.791, 1175.94");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("683.342, 675.39, 658.582, 1074.93");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000725023, 0.000721651, 0.000715043, 0.000708555, 0.000700679, 0.000698587, 0.000687866");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.00092606, 0.0009246, 0.00091848, 0.000910839, 0.000905568, 0.000892535, 0.000887251");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00486287;
      rise_capacitance : 0.00612782;
      fall_capacitance : 0.00359792;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "160.105, 172.168, 248.599, 603.193", \
            "130.435, 142.715, 219.137, 572.637", \
            "16.4223, 27.9, 112.155, 470.448", \
            "-320.78, -309.175, -243.969, 94.5904" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "517.419, 528.2, 604.433, 970.443", \
            "483.508, 494.889, 571.413, 935.135", \
            "374.888, 384.964, 462.306, 827.927", \
            "250.131, 253.345, 292.643, 609.9" \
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
            "155.098, 133.81, 151.403, 552.605", \
            "179.924, 158.405, 173.704, 558.418", \
            "269.65, 248.478, 247.944, 628.301", \
            "618.885, 597.705, 528.197, 736.738" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-62.9591, -73.3674, -151.328, -395.875", \
            "-46.8243, -55.2627, -130.534, -391.388", \
            "-15.2547, -21.8787, -74.3543, -324.371", \
            "118.376, 112.349, 62.3468, -181.424" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00687437;
      rise_capacitance : 0.00630558;
      fall_capacitance : 0.00744316;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "7.0897, 35.5009, 124.529, 457.33", \
            "-22.6997, 5.62751, 94.7731, 427.172", \
            "-125.446, -99.7517, -8.54143, 324.371", \
            "-516.583, -493.7, -405.543, -73.3835" \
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
            "149.678, 123.799, 50.1619, -265.561", \
            "175.834, 149.896, 76.0274, -242.811", \
            "270.233, 245.467, 170.354, -145.632", \
            "638.686, 613.362, 535.273, 222.852" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("549.744, 575.416, 711.524, 1371.39");
        }
      }
    }
  }
}
