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
    area : 58.0608;
    cell_leakage_power : 13.9758;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 10.5738;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 10.2529;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 12.5484;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 12.5564;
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
      value : 14.6184;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 17.3279;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 15.6494;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 11.947;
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
            "881.764, 914.358, 970.235, 1063.57, 1206.93, 1473.68, 2000.59", \
            "888.577, 921.441, 977.658, 1071.55, 1214.86, 1481.56, 2008.48", \
            "906.923, 938.817, 992.324, 1084.39, 1231.77, 1490.31, 2024.37", \
            "938.34, 971.124, 1026.7, 1118.4, 1261.57, 1527.5, 2053.64", \
            "1001.09, 1033.8, 1089.36, 1182.71, 1325.49, 1589.88, 2113.6", \
            "1126.37, 1158.76, 1214.68, 1307.41, 1451.22, 1716.83, 2243", \
            "1377.69, 1409.95, 1465.61, 1558.35, 1703.06, 1969.19, 2496.02" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "117.17, 143.04, 193.25, 269.24, 418.39, 745.24, 1437.24", \
            "117.01, 144.25, 192.98, 269.59, 419.03, 745.27, 1436.97", \
            "117.15, 143.59, 193.57, 269.4, 418.69, 744.92, 1437.4", \
            "117.64, 144.2, 193.01, 269.24, 419.09, 744.98, 1437.3", \
            "118.38, 145.16, 193.69, 269.58, 419, 745.58, 1437.5", \
            "120.41, 145.61, 194.11, 270.64, 419.57, 745.65, 1437.3", \
            "120.06, 147.56, 195.57, 271.8, 421.26, 745.8, 1437.6" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "619.867, 653.198, 711.88, 812.822, 968.408, 1252.58, 1817.12", \
            "626.488, 660.099, 719.08, 820.423, 976.009, 1260.38, 1824.92", \
            "644.67, 677.261, 733.582, 834.725, 992.911, 1269.28, 1840.52", \
            "675.787, 709.198, 767.519, 866.762, 1023.35, 1306.42, 1869.86", \
            "738.16, 771.671, 829.892, 930.935, 1086.42, 1368.39, 1930.33", \
            "864.206, 897.417, 955.838, 1056.58, 1213.17, 1496.74, 2060.98", \
            "1117.7, 1150.71, 1209.33, 1310.27, 1467.26, 1752.43, 2316.77" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "123, 156.39, 217.36, 312.3, 489.2, 866.1, 1672.4", \
            "122.79, 156.07, 217.8, 312.1, 489, 866.5, 1672.6", \
            "123.48, 156.58, 217.7, 312.1, 489.2, 866.7, 1672.4", \
            "122.7, 156.1, 217.6, 312.1, 489, 866.8, 1672.3", \
            "123.1, 156.3, 217.2, 312.3, 489.3, 867, 1672.8", \
            "125.3, 157.6, 217.2, 312.7, 489.1, 867.2, 1672.3", \
            "128.5, 160.8, 218.7, 314, 490.7, 867.6, 1672.7" \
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
            "711.907, 750.755, 810.651, 905.842, 1061.02, 1346.09, 1913.02", \
            "717.894, 756.542, 817.138, 912.629, 1067.71, 1352.88, 1919.91", \
            "734.667, 772.815, 830.611, 926.102, 1083.48, 1360.45, 1933.68", \
            "764.923, 803.571, 863.566, 957.058, 1111.84, 1395.91, 1961.64", \
            "825.034, 863.881, 923.877, 1018.87, 1173.35, 1455.72, 2018.55", \
            "945.955, 984.203, 1044.8, 1139.79, 1294.47, 1577.94, 2142.37", \
            "1186.5, 1225.55, 1286.24, 1381.73, 1536.62, 1821.08, 2386.01" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "149, 173.9, 237.7, 331.2, 496.3, 861.1, 1664", \
            "149.2, 174.3, 237.8, 330.9, 496.1, 861, 1665", \
            "148.7, 173.9, 237.9, 331.3, 496.2, 861.2, 1665", \
            "149.5, 174.2, 238, 331.3, 496.4, 861.2, 1664", \
            "149.6, 174.3, 238.2, 331.6, 496.2, 861.5, 1665", \
            "150.5, 176.8, 238.6, 331.9, 497.3, 862, 1665", \
            "152.6, 180, 240, 334.4, 498.2, 862.9, 1664" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00161573, 0.00161641, 0.00161792, 0.00162199, 0.00162064, 0.00162264, 0.00159717", \
            "0.0016143, 0.00161748, 0.00161839, 0.00162196, 0.00162222, 0.00162055, 0.00159645", \
            "0.00161315, 0.00161338, 0.0016149, 0.00161486, 0.00161927, 0.00162104, 0.00160686", \
            "0.00161119, 0.00160988, 0.00161345, 0.0016164, 0.00161351, 0.00161859, 0.00163813", \
            "0.00160357, 0.00160617, 0.00160828, 0.0016115, 0.00160696, 0.00160809, 0.00163161", \
            "0.00159462, 0.00159936, 0.00160275, 0.00160066, 0.00160462, 0.00161551, 0.00158994", \
            "0.00159269, 0.00159283, 0.0015926, 0.00160674, 0.00159419, 0.00158928, 0.00160152" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00144005, 0.00144226, 0.00144435, 0.00144652, 0.00145127, 0.00144764, 0.00143835", \
            "0.00143885, 0.00144199, 0.0014435, 0.00144634, 0.00144858, 0.00144533, 0.00143537", \
            "0.0014377, 0.00143863, 0.00144237, 0.00144484, 0.00144502, 0.00144139, 0.00143183", \
            "0.00143481, 0.00143629, 0.00143759, 0.00144123, 0.0014462, 0.00144524, 0.00144697", \
            "0.00143093, 0.00143093, 0.00143459, 0.00143368, 0.00143526, 0.00144132, 0.00145615", \
            "0.00142371, 0.00142617, 0.00142274, 0.00143042, 0.00143312, 0.0014343, 0.00145107", \
            "0.00141477, 0.00141368, 0.00141484, 0.00142525, 0.00142763, 0.00143038, 0.00143944" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00174561;
      rise_capacitance : 0.00175087;
      fall_capacitance : 0.00174035;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("550.825, 559.601, 640.554, 1375.71");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("562.45, 564.251, 626.622, 1334.34");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000669413, 0.00066855, 0.000666662, 0.000663934, 0.000661119, 0.000655065, 0.000651094");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000775885, 0.000775303, 0.00077456, 0.000771386, 0.000768893, 0.000760991, 0.000750607");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00492149;
      rise_capacitance : 0.00617597;
      fall_capacitance : 0.003667;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-23.1411, -20.8461, 31.0503, 367.879", \
            "-49.1515, -49.161, 3.8339, 341.339", \
            "-142.964, -138.189, -101.554, 242.879", \
            "-478.011, -473.672, -435.42, -134.561" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "457.779, 465.606, 537.871, 900.317", \
            "428.743, 435.838, 507.846, 870.64", \
            "321.703, 326.878, 401.989, 766.196", \
            "235.735, 234.947, 266.89, 534.454" \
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
            "303.895, 284.118, 216.161, 492.588", \
            "327.237, 307.874, 234.385, 514.23", \
            "415.721, 397.857, 328.238, 582.571", \
            "770.727, 752.785, 674.715, 772.035" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-113.986, -121.481, -194.4, -541.14", \
            "-97.1007, -105.926, -173.115, -518.109", \
            "-87.3282, -88.0824, -123.338, -444.681", \
            "89.0598, 87.5223, 30.4589, -230.658" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00583088;
      rise_capacitance : 0.00531628;
      fall_capacitance : 0.00634549;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-246.054, -221.975, -136.674, 196.564", \
            "-273.68, -249.364, -163.915, 168.609", \
            "-374.889, -351.935, -265.519, 65.0195", \
            "-770.727, -748.72, -663.388, -342.072" \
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
            "448.171, 413.749, 310.233, 14.6592", \
            "473.489, 438.993, 332.429, 40.4853", \
            "567.615, 535.624, 429.484, 134.502", \
            "944.485, 916.729, 809.23, 513.061" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("445.556, 473.248, 621.49, 1334.34");
        }
      }
    }
  }
}
