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
            "563.729, 581.431, 610.746, 658.487, 738.087, 865.089, 1090.78", \
            "571.914, 589.426, 618.201, 664.152, 743.572, 872.294, 1098.51", \
            "589.893, 607.526, 636.751, 683.671, 763.092, 887.703, 1115.72", \
            "620.789, 638.372, 667.807, 715.407, 794.888, 921.339, 1143.87", \
            "683.251, 700.854, 729.999, 777.879, 857.26, 984.321, 1209.36", \
            "808.385, 825.878, 855.513, 903.243, 982.814, 1110.33, 1336.17", \
            "1054.7, 1072.99, 1101.68, 1149.89, 1229.49, 1357.21, 1582.92" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "92.18, 103.49, 124.8, 165.78, 236.42, 365.54, 637.97", \
            "92.24, 103.51, 125.02, 166.12, 236.39, 365.36, 638.13", \
            "92.39, 103.68, 125.28, 165.92, 236.53, 365.48, 638.2", \
            "92.21, 103.96, 125.13, 166.27, 236.64, 365.7, 638.38", \
            "92.56, 104.03, 125.17, 166.37, 236.87, 365.54, 638.19", \
            "95.08, 104.36, 125.67, 166.55, 237.31, 365.69, 638.72", \
            "97.5, 107.91, 127.94, 168.61, 238.72, 366.68, 638.4" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "412.222, 433.141, 467.81, 523.638, 614.623, 759.294, 1009.63", \
            "420.177, 440.996, 475.335, 529.633, 620.348, 766.508, 1017.35", \
            "437.896, 458.945, 493.634, 548.692, 639.487, 782.238, 1034.58", \
            "469.011, 489.621, 524.61, 580.497, 671.642, 816.153, 1062.89", \
            "532.312, 553.211, 587.8, 643.948, 735.113, 880.284, 1129.92", \
            "659.134, 680.263, 715.122, 771.339, 862.975, 1008.55, 1259.49", \
            "903.957, 924.886, 959.645, 1016.06, 1108.3, 1255.07, 1507.11" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "112.18, 128.34, 157.02, 208.59, 295.56, 453.29, 788.2", \
            "112.1, 128.16, 156.98, 208.61, 295.37, 453.48, 788.2", \
            "112.11, 128.06, 156.83, 208.53, 295.47, 453.5, 788.4", \
            "112.04, 128.12, 156.79, 208.43, 295.5, 453.4, 788.3", \
            "112.4, 127.84, 157.3, 208.71, 295.6, 453.6, 788.6", \
            "113.7, 128.5, 158.1, 208.7, 296.2, 453.8, 788.9", \
            "114.7, 132.4, 159.8, 211.3, 296.9, 454.7, 789.4" \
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
            "672.512, 696.317, 736.127, 799.948, 892.189, 1031.27, 1281.33", \
            "679.481, 703.186, 742.596, 804.617, 896.758, 1037.54, 1287.9", \
            "696.418, 720.223, 760.034, 823.054, 914.995, 1051.58, 1303.54", \
            "725.981, 749.486, 789.596, 853.317, 945.358, 1083.64, 1329.5", \
            "785.806, 809.411, 849.121, 912.942, 1004.88, 1143.66, 1391.53", \
            "905.656, 929.361, 969.172, 1032.79, 1125.23, 1264.01, 1512.38", \
            "1147.06, 1170.96, 1210.67, 1273.99, 1366.83, 1505.82, 1754.88" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "139.5, 155.4, 186.5, 244.9, 335.8, 479.1, 793.7", \
            "139.5, 155.8, 186.4, 245, 335.8, 479.1, 793.9", \
            "139.7, 155.8, 186.4, 245.1, 335.7, 479.2, 794", \
            "139.7, 156, 186.9, 245.2, 335.7, 479.2, 794.3", \
            "140.2, 155.8, 187.3, 245.5, 336.2, 479.4, 794.4", \
            "141, 157.5, 187.3, 246, 336.7, 480, 794.6", \
            "143.9, 159.2, 188.3, 247.8, 337.8, 481.3, 795.4" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.0018147, 0.00181653, 0.00181917, 0.00182144, 0.00182547, 0.00182773, 0.00183256", \
            "0.0018112, 0.00181284, 0.00181418, 0.00181654, 0.00182101, 0.00182597, 0.00183149", \
            "0.00180443, 0.0018052, 0.00180723, 0.0018091, 0.00181525, 0.00181363, 0.00182682", \
            "0.00179804, 0.0017986, 0.0018021, 0.00180217, 0.00180956, 0.00180413, 0.00180999", \
            "0.00178836, 0.00179112, 0.00179273, 0.00179704, 0.00179527, 0.00181056, 0.00179637", \
            "0.0017879, 0.00179034, 0.00179341, 0.00179139, 0.00179266, 0.0017904, 0.00180253", \
            "0.00178671, 0.00178685, 0.00178424, 0.00178738, 0.00178214, 0.00177533, 0.00177948" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00162483, 0.00162756, 0.00163132, 0.00163465, 0.00163981, 0.00164523, 0.00165194", \
            "0.00162132, 0.00162339, 0.00162646, 0.00163126, 0.00163635, 0.0016415, 0.00164746", \
            "0.00161451, 0.00161653, 0.00162039, 0.00162331, 0.00162938, 0.0016293, 0.00163863", \
            "0.00160764, 0.00160979, 0.00161392, 0.00161745, 0.00162481, 0.00161699, 0.00161649", \
            "0.00159794, 0.0016005, 0.00160447, 0.00160821, 0.00160793, 0.00162449, 0.00161438", \
            "0.00159287, 0.00159409, 0.00159701, 0.00160193, 0.00159972, 0.00159944, 0.00162124", \
            "0.00156727, 0.00156782, 0.00157082, 0.00156947, 0.00157778, 0.00156311, 0.00155914" \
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
          values ("435.253, 434.752, 487.555, 1175.97");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("671.758, 665.474, 652.207, 1073.85");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000724925, 0.000721556, 0.000714945, 0.000708454, 0.00070057, 0.000698478, 0.00068777");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000926347, 0.000925197, 0.000918763, 0.000911124, 0.000905857, 0.000892829, 0.000887539");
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
            "505.77, 516.473, 593.046, 959.369", \
            "473.992, 484.988, 561.301, 925.837", \
            "369.066, 379.561, 457.02, 822.51", \
            "250.141, 253.355, 292.653, 608.493" \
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
            "153.438, 131.639, 148.429, 542.248", \
            "179.024, 156.048, 172.107, 550.649", \
            "269.074, 247.883, 245.959, 622.865", \
            "617.793, 597.712, 527.022, 733.895" \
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
