/* skaff_dfr_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: schematic sized for sensor-0v3 (not extracted). */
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
    area : 58.0608;
    cell_leakage_power : 13.925;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 10.5738;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 10.2583;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 11.952;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 12.5281;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 14.1452;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 15.8351;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 16.1307;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 16.1246;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 14.6221;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 17.3279;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 15.6547;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 11.9471;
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
            "475.092, 502.975, 549.331, 624.192, 759.854, 1023.89, 1551.48", \
            "483.07, 511.173, 557.269, 629.18, 766.942, 1031.62, 1559.5", \
            "501.376, 528.479, 575.564, 648.436, 783.598, 1048.74, 1574.38", \
            "532.645, 560.738, 606.434, 681.005, 816.578, 1076.42, 1602.27", \
            "595.355, 623.307, 669.603, 744.314, 879.727, 1142.36, 1667.72", \
            "721.183, 749.136, 795.251, 870.513, 1006.09, 1269.84, 1793.46", \
            "968.579, 996.512, 1042.57, 1118.13, 1253.16, 1516.98, 2041.74" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "78.85, 102.03, 142.75, 220.72, 383.62, 727.1, 1422.8", \
            "78.43, 102.35, 142.66, 220.75, 383.53, 727.02, 1423.07", \
            "78.78, 102.33, 142.52, 220.75, 383.69, 727.08, 1422.85", \
            "79.25, 102.71, 142.99, 220.73, 383.59, 727.12, 1422.91", \
            "79.34, 102.92, 143.11, 220.85, 383.73, 726.92, 1423.27", \
            "79.98, 103.81, 143.9, 221.51, 384.32, 727.08, 1423.2", \
            "85.98, 105.6, 143.68, 222.67, 384.64, 727.78, 1423.5" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "396.996, 427.363, 477.259, 557.67, 702.172, 983.875, 1549.22", \
            "404.76, 435.338, 485.043, 562.624, 709.236, 990.95, 1557.1", \
            "422.579, 452.117, 502.892, 581.343, 725.775, 1008.7, 1571.15", \
            "453.101, 483.768, 533.164, 613.415, 758.457, 1035.78, 1599.53", \
            "515.184, 545.832, 595.867, 676.578, 821.62, 1102.34, 1665.29", \
            "640.68, 671.338, 721.553, 802.784, 948.246, 1230.37, 1792.72", \
            "885.233, 916.39, 966.706, 1048.24, 1193.6, 1478.02, 2042.37" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "91.98, 118.76, 165.8, 256.84, 446.4, 846.3, 1655.3", \
            "92.08, 118.58, 165.59, 256.83, 446.51, 846.2, 1655.3", \
            "92.33, 118.84, 165.58, 256.91, 446.4, 846.3, 1655.2", \
            "92.03, 118.84, 165.66, 256.87, 446.6, 846.1, 1655.1", \
            "92.91, 118.88, 165.96, 257.16, 446.5, 846.2, 1655.6", \
            "93.85, 120.5, 166.4, 256.8, 446.6, 846.1, 1655.5", \
            "98.2, 123.8, 168, 258.5, 447.1, 846, 1655.1" \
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
            "462.036, 495.201, 546.23, 625.49, 769.209, 1053.65, 1620.32", \
            "469.215, 502.58, 553.309, 629.769, 775.488, 1060.43, 1627.2", \
            "486.573, 519.438, 570.768, 649.027, 790.946, 1076.08, 1640.16", \
            "516.604, 549.869, 600.398, 679.158, 822.477, 1104.01, 1666.99", \
            "576.865, 610.13, 661.06, 739.919, 882.938, 1165.88, 1729.55", \
            "697.588, 730.653, 781.982, 860.942, 1003.96, 1287.2, 1851.17", \
            "938.533, 971.698, 1023.33, 1102.79, 1245.71, 1529.24, 2095.62" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "99.6, 131.8, 179.2, 260.1, 439.4, 839.1, 1649", \
            "99.9, 131.7, 179.3, 260.2, 439.5, 839.3, 1649.2", \
            "100.1, 131.7, 179.4, 260.1, 439.7, 839, 1649", \
            "100.2, 131.8, 179.5, 260.4, 439.8, 839.4, 1649.2", \
            "100.6, 131.8, 179.8, 260.6, 440, 839, 1649.1", \
            "101.6, 132.6, 180.5, 261.2, 440.8, 839.2, 1649", \
            "104.5, 135, 181.3, 262.2, 442.3, 839.2, 1649" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.000861086, 0.000862575, 0.000864854, 0.000867159, 0.000869839, 0.000868561, 0.000868852", \
            "0.000859209, 0.000861332, 0.000862166, 0.000865178, 0.000866818, 0.000869347, 0.000864894", \
            "0.000855718, 0.000858594, 0.000860452, 0.000862267, 0.000859566, 0.000868278, 0.000857159", \
            "0.00085374, 0.000856093, 0.00085737, 0.000859123, 0.000859877, 0.00086828, 0.000857978", \
            "0.000850024, 0.000853271, 0.000851729, 0.000852681, 0.000862519, 0.000855835, 0.000856735", \
            "0.000852378, 0.000852747, 0.000850242, 0.000852946, 0.000857231, 0.000858074, 0.000846719", \
            "0.000847258, 0.000850452, 0.000856076, 0.00085131, 0.000841672, 0.000864346, 0.000881557" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.000836994, 0.000839719, 0.00084193, 0.000843827, 0.000843855, 0.000849136, 0.000843635", \
            "0.000835752, 0.000837761, 0.000840094, 0.000842622, 0.000842727, 0.000847867, 0.000844578", \
            "0.000832174, 0.000834899, 0.000837536, 0.00084045, 0.000841729, 0.000845738, 0.000851823", \
            "0.000830556, 0.000831955, 0.000834133, 0.000838263, 0.000833226, 0.00084724, 0.000854661", \
            "0.000825458, 0.000827877, 0.00083057, 0.000832876, 0.000840625, 0.000839048, 0.000850951", \
            "0.00082282, 0.00082235, 0.000828695, 0.000824898, 0.000830245, 0.000823553, 0.000795822", \
            "0.000813525, 0.000816392, 0.000819787, 0.000813402, 0.000818739, 0.000807496, 0.000829467" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0011812;
      rise_capacitance : 0.00118545;
      fall_capacitance : 0.00117695;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("282.88, 284.936, 413.131, 1334.04");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("324.984, 316.517, 387.404, 1334.04");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000346115, 0.000344533, 0.00034143, 0.000339943, 0.000337256, 0.000337231, 0.000334224");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000335691, 0.000335209, 0.000332031, 0.000331339, 0.00032845, 0.000322612, 0.000319572");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00312722;
      rise_capacitance : 0.00400753;
      fall_capacitance : 0.00224691;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "49.9104, 64.5938, 146.093, 498.974", \
            "2.12428, 22.6669, 115.632, 471.744", \
            "-85.1687, -72.3126, 14.4396, 373.543", \
            "-377.427, -365.206, -311.639, 10.8529" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "278.734, 289.765, 369.981, 739.46", \
            "246.402, 257.622, 337.912, 707.062", \
            "183.395, 194.962, 272.527, 626.429", \
            "183.57, 184.592, 205.212, 470.685" \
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
            "141.95, 119.099, 132.58, 486.615", \
            "167.351, 144.576, 156.355, 501.616", \
            "257.631, 235.259, 230.474, 565.505", \
            "604.523, 583.648, 512.575, 657.128" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-68.5684, -79.7781, -159.897, -453.714", \
            "-57.8368, -67.9448, -139.079, -433.951", \
            "-56.6453, -58.367, -94.6803, -370.171", \
            "55.9686, 50.7345, 5.77031, -224.444" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00388943;
      rise_capacitance : 0.00352904;
      fall_capacitance : 0.00424982;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-84.9198, -59.8429, 30.9138, 350.359", \
            "-112.807, -87.4684, 2.61661, 321.283", \
            "-212.957, -186.859, -96.9392, 218.44", \
            "-595.19, -569.93, -481.318, -179.61" \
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
            "189.475, 155.393, 73.9122, -189.584", \
            "216.051, 182.103, 99.6132, -165.118", \
            "310.097, 277.743, 194.545, -70.0803", \
            "681.258, 648.02, 562.809, 300.69" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("301.67, 335.613, 490.748, 1334.04");
        }
      }
    }
  }
}
