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
      value : 17.2637;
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
            "576.301, 593.88, 623.127, 671.042, 750.852, 876.963, 1102.29", \
            "584.138, 601.707, 630.215, 675.81, 756.23, 884.26, 1109.95", \
            "602.434, 620.102, 649.07, 695.745, 776.025, 899.275, 1127.16", \
            "633.162, 650.871, 680.338, 727.784, 807.604, 933.194, 1155.42", \
            "695.759, 713.198, 742.436, 790.291, 869.851, 996.061, 1220.61", \
            "820.554, 838.103, 867.4, 915.506, 995.306, 1121.93, 1347.42", \
            "1068.72, 1085.84, 1115.13, 1163.21, 1242.79, 1369.66, 1594.76" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.34, 101.45, 123.63, 165, 235.02, 363.3, 636.54", \
            "89.94, 101.8, 123.4, 165.21, 235.13, 363.46, 636.42", \
            "90.19, 102.04, 123.85, 165, 235.15, 363.59, 636.2", \
            "89.64, 101.85, 123.89, 165.34, 235.15, 363.48, 636.34", \
            "90.71, 102.4, 123.9, 165.68, 235.38, 363.73, 636.82", \
            "92.46, 102.26, 125.72, 166.18, 236.15, 363.44, 636.36", \
            "92.03, 107.35, 126.75, 167.73, 236.83, 364.36, 637.63" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "403.834, 423.105, 456.246, 511.289, 602.224, 746.245, 996.167", \
            "411.752, 430.813, 463.394, 516.367, 608.022, 753.653, 1004.07", \
            "429.957, 449.078, 482.059, 536.392, 627.308, 768.868, 1017.99", \
            "460.653, 479.924, 512.975, 567.868, 659.154, 802.994, 1049.52", \
            "524.065, 543.036, 576.167, 631.2, 722.135, 866.746, 1115.97", \
            "650.829, 670.13, 703.231, 758.634, 850.139, 995.25, 1245.77", \
            "898.937, 917.337, 950.739, 1006.04, 1097.35, 1243.16, 1494.38" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "98.11, 115.98, 147.8, 203.25, 292.46, 450.88, 786", \
            "98.13, 116.04, 147.71, 203.18, 292.31, 450.8, 786.3", \
            "97.54, 115.62, 147.69, 203.21, 292.39, 450.7, 786.1", \
            "97.74, 115.75, 147.33, 202.88, 292.38, 450.9, 786.4", \
            "98.32, 115.84, 147.66, 203.35, 292.4, 450.9, 786.4", \
            "99.3, 116.9, 148.1, 204.1, 293, 451.5, 786.4", \
            "102.1, 117.8, 148.7, 205.3, 294.4, 451.7, 787" \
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
            "669.454, 693.673, 734.412, 800.589, 896.743, 1036.45, 1286.67", \
            "676.388, 700.407, 740.645, 804.522, 901.576, 1042.98, 1293.4", \
            "693.855, 718.074, 758.613, 823.49, 920.144, 1056.95, 1309.27", \
            "723.534, 747.853, 788.791, 854.368, 950.622, 1089.63, 1335.95", \
            "783.991, 808.111, 848.849, 914.726, 1010.58, 1150.19, 1398.2", \
            "904.706, 928.926, 969.564, 1035.44, 1132, 1271.4, 1520.02", \
            "1146.94, 1171.36, 1211.79, 1277.47, 1374.23, 1514.13, 1762.95" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "135.1, 151.7, 183.5, 243.1, 333.5, 476.3, 791.3", \
            "135.5, 151.9, 183.1, 242.7, 333.5, 476.5, 791.5", \
            "135.5, 151.9, 183.5, 243, 333.6, 476.6, 791.2", \
            "135.8, 152.2, 183.3, 243, 333.7, 476.6, 790.9", \
            "136, 152, 183.9, 243.3, 333.8, 476.8, 791.7", \
            "137.3, 153.5, 184.3, 244, 334.2, 477.1, 792.6", \
            "139.7, 155.1, 187.3, 243.9, 335.7, 478.6, 793.8" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00187775, 0.00187846, 0.0018811, 0.00188375, 0.00188742, 0.00188729, 0.00188808", \
            "0.00187334, 0.00187548, 0.00187741, 0.00188143, 0.00188079, 0.00188602, 0.00188858", \
            "0.00186797, 0.00186912, 0.00186952, 0.00186986, 0.00188019, 0.00188081, 0.00188264", \
            "0.00186231, 0.00186308, 0.00186475, 0.00186671, 0.00187099, 0.00187071, 0.00188022", \
            "0.00185046, 0.00185205, 0.00185597, 0.00185849, 0.00186221, 0.00186498, 0.00186507", \
            "0.00184597, 0.00184879, 0.00185057, 0.00185417, 0.00186145, 0.00185628, 0.0018565", \
            "0.00185663, 0.0018543, 0.00185214, 0.00185713, 0.00185197, 0.00185773, 0.00183887" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00170128, 0.00170362, 0.00170737, 0.00171202, 0.00171585, 0.00171704, 0.0017194", \
            "0.00169756, 0.00170008, 0.00170404, 0.00170987, 0.00171314, 0.00171448, 0.00171792", \
            "0.00169189, 0.00169436, 0.00169667, 0.0016984, 0.00170981, 0.00171213, 0.00170947", \
            "0.00168496, 0.00168762, 0.00168948, 0.00169469, 0.00169973, 0.0016997, 0.00170242", \
            "0.00167272, 0.00167521, 0.00167992, 0.00168634, 0.00168985, 0.00168998, 0.00170405", \
            "0.00166146, 0.00166456, 0.00166669, 0.00167733, 0.0016858, 0.00168265, 0.00168558", \
            "0.00165155, 0.00165146, 0.00165634, 0.00166004, 0.00166678, 0.00166193, 0.00163568" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00288305;
      rise_capacitance : 0.00289602;
      fall_capacitance : 0.00287007;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("375.134, 380.726, 457.673, 1334.12");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("471.794, 467.649, 475.509, 1334.12");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000801197, 0.000797216, 0.000791813, 0.0007833, 0.000775481, 0.000768762, 0.000770815");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.00102349, 0.00102245, 0.00101589, 0.00100814, 0.00100237, 0.000988586, 0.000982123");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00500664;
      rise_capacitance : 0.00631238;
      fall_capacitance : 0.00370089;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "172.234, 184.588, 259.842, 611.25", \
            "142.66, 154.711, 230.089, 579.064", \
            "28.2505, 39.1658, 120.625, 475.272", \
            "-329.461, -318.877, -254.381, 81.2815" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "537.03, 547.279, 623.809, 989.074", \
            "504.28, 515.674, 590.072, 952.937", \
            "398.285, 408.4, 485.039, 849.2", \
            "251.232, 254.463, 295.241, 613.221" \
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
            "168.272, 146.546, 146.588, 524.471", \
            "193.46, 172.034, 170.073, 524.453", \
            "282.484, 261.601, 245.133, 600.688", \
            "632.576, 612.319, 538.709, 698.705" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-61.8571, -72.5801, -150.652, -387.854", \
            "-46.2285, -54.4709, -129.098, -389.372", \
            "-9.86736, -17.1585, -70.8716, -317.636", \
            "134.046, 130.397, 75.9326, -167.309" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0059873;
      rise_capacitance : 0.0054423;
      fall_capacitance : 0.0065323;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "8.5866, 37.0221, 126.893, 462.069", \
            "-20.0685, 6.76022, 96.5206, 430.301", \
            "-125.931, -100.214, -9.13805, 326.8", \
            "-528.207, -505.099, -416.175, -79.3039" \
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
            "174.664, 146.99, 73.7948, -248.419", \
            "201.342, 173.962, 101.117, -226.442", \
            "294.937, 268.326, 195.379, -127.922", \
            "665.885, 640.534, 562.502, 244.191" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("516.958, 549.278, 697.18, 1386.56");
        }
      }
    }
  }
}
