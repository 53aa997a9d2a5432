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
            "563.729, 581.433, 610.752, 658.489, 738.083, 865.092, 1090.8", \
            "571.914, 589.428, 618.196, 664.164, 743.568, 872.297, 1098.5", \
            "589.893, 607.527, 636.746, 683.683, 763.088, 887.746, 1115.72", \
            "620.789, 638.383, 667.812, 715.409, 794.894, 921.352, 1143.95", \
            "683.251, 700.845, 729.994, 777.871, 857.266, 984.324, 1209.39", \
            "808.385, 825.88, 855.508, 903.245, 982.81, 1110.33, 1336.18", \
            "1054.7, 1072.99, 1101.69, 1149.89, 1229.5, 1357.19, 1582.86" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "92.18, 103.49, 124.8, 165.76, 236.44, 365.52, 637.94", \
            "92.24, 103.52, 125.02, 166.12, 236.39, 365.4, 638.1", \
            "92.39, 103.67, 125.27, 165.94, 236.52, 365.51, 638.13", \
            "92.21, 103.95, 125.13, 166.26, 236.64, 365.69, 638.38", \
            "92.56, 104.03, 125.18, 166.39, 236.87, 365.59, 638.16", \
            "95.08, 104.36, 125.67, 166.55, 237.32, 365.65, 638.66", \
            "97.5, 107.91, 127.94, 168.6, 238.7, 366.7, 638.37" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "407.832, 428.522, 462.953, 518.623, 609.635, 754.647, 1005.77", \
            "415.997, 436.597, 470.687, 524.808, 615.519, 762.062, 1013.59", \
            "434.096, 454.886, 489.356, 544.257, 635.008, 778.091, 1031.32", \
            "465.701, 486.121, 520.862, 576.572, 667.664, 812.307, 1059.63", \
            "529.682, 550.442, 584.833, 640.803, 731.775, 877.137, 1127.06", \
            "657.334, 678.294, 713.014, 769.155, 860.636, 1006.4, 1257.22", \
            "903.057, 923.817, 958.437, 1014.78, 1106.86, 1253.62, 1505.55" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "110.38, 126.57, 155.78, 207.76, 295.03, 453.21, 788.1", \
            "110.59, 126.68, 155.51, 207.72, 294.87, 453.32, 788.3", \
            "110.37, 126.64, 155.62, 207.62, 295.05, 453.4, 788.3", \
            "110.8, 126.62, 155.57, 207.75, 295.03, 453.3, 788.3", \
            "111.03, 127.07, 156.35, 208.1, 295.4, 453.6, 788.5", \
            "112.8, 127.9, 157.3, 208.5, 295.8, 453.8, 788.8", \
            "114.2, 132, 159.5, 211, 296.7, 454.7, 789.3" \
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
            "672.512, 696.234, 736.177, 799.963, 892.236, 1031.28, 1281.37", \
            "679.481, 703.202, 742.546, 804.632, 896.805, 1037.55, 1287.84", \
            "696.418, 720.24, 760.083, 823.07, 915.042, 1051.59, 1303.58", \
            "725.981, 749.503, 789.546, 853.332, 945.305, 1083.65, 1329.64", \
            "785.806, 809.428, 849.071, 912.957, 1004.93, 1143.68, 1391.57", \
            "905.656, 929.278, 969.121, 1032.71, 1125.28, 1264.03, 1512.52", \
            "1147.06, 1170.98, 1210.62, 1274.01, 1366.78, 1505.83, 1754.92" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "139.5, 155.5, 186.6, 244.9, 335.7, 479.1, 793.8", \
            "139.5, 155.8, 186.5, 245, 335.7, 479.2, 793.8", \
            "139.7, 155.8, 186.4, 245.1, 335.8, 479.3, 794", \
            "139.7, 156.1, 186.9, 245.3, 335.7, 479.2, 794.2", \
            "140.2, 155.8, 187.3, 245.5, 336.2, 479.4, 794.4", \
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
            "0.0018147, 0.00181653, 0.00181916, 0.00182145, 0.0018255, 0.00182765, 0.00183246", \
            "0.0018112, 0.00181283, 0.00181419, 0.00181654, 0.00182104, 0.0018259, 0.00183134", \
            "0.00180443, 0.00180519, 0.00180724, 0.00180912, 0.00181526, 0.0018138, 0.00182663", \
            "0.00179804, 0.00179863, 0.00180211, 0.0018022, 0.00180954, 0.0018041, 0.00181028", \
            "0.00178836, 0.0017906, 0.00179273, 0.00179724, 0.00179533, 0.0018104, 0.00179625", \
            "0.0017879, 0.00179034, 0.00179342, 0.0017914, 0.00179272, 0.00179052, 0.00180241", \
            "0.00178671, 0.00178685, 0.0017842, 0.00178758, 0.00178233, 0.00177461, 0.00177972" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00162107, 0.00162385, 0.00162761, 0.00163103, 0.00163653, 0.00164148, 0.00164829", \
            "0.00161765, 0.00161977, 0.00162281, 0.00162755, 0.00163312, 0.00163791, 0.00164404", \
            "0.00161103, 0.00161308, 0.00161695, 0.00161977, 0.00162605, 0.00162619, 0.00163679", \
            "0.00160446, 0.00160669, 0.00161111, 0.00161419, 0.00162151, 0.00161374, 0.00161395", \
            "0.00159517, 0.00159789, 0.00160174, 0.00160561, 0.00160528, 0.00162147, 0.00161192", \
            "0.00159066, 0.00159185, 0.00159492, 0.00159981, 0.00159777, 0.00159792, 0.00161925", \
            "0.00156561, 0.00156624, 0.00156922, 0.00157211, 0.0015762, 0.00156143, 0.00155737" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00287288;
      rise_capacitance : 0.00288581;
      fall_capacitance : 0.00285995;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("429.859, 429.776, 485.81, 1174.87");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("683.376, 675.427, 658.607, 1074.95");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000724904, 0.000721535, 0.000714927, 0.000708439, 0.000700561, 0.000698472, 0.000687767");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000926344, 0.000925194, 0.000918759, 0.000911119, 0.000905852, 0.000892823, 0.000887538");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00486456;
      rise_capacitance : 0.00612964;
      fall_capacitance : 0.00359948;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "160.113, 171.742, 248.612, 603.216", \
            "130.443, 142.724, 219.15, 572.663", \
            "16.4251, 27.9037, 112.162, 470.466", \
            "-320.782, -309.177, -243.969, 94.5987" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "517.445, 528.225, 604.461, 970.476", \
            "483.535, 494.916, 571.442, 935.172", \
            "374.905, 384.981, 462.326, 827.954", \
            "250.141, 254.473, 292.653, 609.916" \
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
            "155.106, 133.815, 151.407, 551.874", \
            "179.933, 158.412, 173.709, 558.428", \
            "269.658, 248.485, 247.949, 628.309", \
            "618.893, 597.712, 528.201, 736.742" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-62.9623, -73.3716, -151.337, -395.893", \
            "-46.8277, -55.267, -130.544, -391.408", \
            "-15.2575, -21.8822, -74.3606, -324.386", \
            "118.374, 112.347, 61.1634, -181.434" \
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
            "7.09019, 35.5034, 124.537, 457.349", \
            "-22.7001, 5.62924, 94.7806, 427.192", \
            "-125.449, -99.7528, -8.53795, 324.386", \
            "-516.589, -493.705, -405.545, -73.3778" \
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
            "149.685, 123.804, 50.1617, -265.575", \
            "176.752, 149.902, 76.0277, -242.826", \
            "270.242, 245.474, 171.019, -145.642", \
            "638.694, 613.369, 535.278, 222.848" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("549.771, 575.447, 711.552, 1371.41");
        }
      }
    }
  }
}
