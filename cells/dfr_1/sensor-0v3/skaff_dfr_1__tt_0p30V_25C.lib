/* skaff_dfr_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: provisional schematic widths. */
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
    cell_leakage_power : 14.7471;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 10.8691;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 13.2251;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 12.6923;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 11.9646;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 13.0028;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 16.3455;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 17.2444;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 16.5509;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 17.3378;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 18.4559;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 16.9034;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 12.3731;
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
            "473.392, 500.763, 545.996, 618.392, 748.342, 1000.54, 1504.31", \
            "481.332, 508.933, 553.976, 623.321, 755.332, 1008.16, 1512.24", \
            "499.671, 526.212, 572.205, 642.551, 772.131, 1025.29, 1527.19", \
            "530.897, 558.448, 603.121, 675.116, 804.967, 1052.88, 1555.18", \
            "593.668, 621.029, 666.242, 738.387, 868.168, 1118.73, 1618.94", \
            "719.409, 746.851, 791.864, 864.619, 994.57, 1246.34, 1746.7", \
            "967.173, 994.385, 1039.54, 1112.63, 1241.92, 1493.75, 1995.23" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "78.32, 100.56, 139.66, 213.57, 368, 695.62, 1360", \
            "77.93, 101.03, 139.68, 213.51, 368.24, 695.71, 1360.27", \
            "78.27, 100.91, 139.46, 213.33, 367.98, 695.56, 1360.12", \
            "78.75, 101.35, 139.85, 213.78, 367.88, 695.79, 1360.11", \
            "78.92, 101.66, 140.1, 213.98, 368.17, 695.74, 1360.48", \
            "79.49, 102.53, 140.97, 213.83, 368.43, 696.02, 1360.3", \
            "85.27, 104.58, 141.16, 215.75, 369.53, 695.56, 1360.5" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "393.615, 423.462, 472.716, 552.683, 697.047, 978.925, 1544.04", \
            "401.343, 431.42, 480.513, 557.58, 704.054, 984.582, 1551.9", \
            "419.208, 448.174, 498.318, 576.285, 720.689, 1003.5, 1565.81", \
            "449.729, 479.796, 528.639, 608.356, 753.28, 1030.49, 1594.4", \
            "511.751, 541.888, 591.292, 671.519, 816.363, 1096.97, 1659.99", \
            "637.277, 667.433, 716.947, 797.774, 943.028, 1225.24, 1788.25", \
            "882.407, 913.163, 962.677, 1043.7, 1188.76, 1473.37, 2037.78" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "90.52, 116.84, 164.09, 255.57, 445.57, 845.8, 1654.9", \
            "90.53, 117.01, 164.01, 255.47, 445.89, 845.9, 1654.9", \
            "90.84, 117.02, 163.8, 255.66, 445.8, 845.9, 1654.9", \
            "90.55, 116.95, 164.17, 255.43, 445.8, 845.6, 1654.8", \
            "91.49, 117.46, 164.37, 255.87, 446, 845.9, 1655.2", \
            "91.83, 118.6, 164.9, 255.7, 445.9, 845.8, 1655.2", \
            "96.8, 122.1, 166.4, 257.4, 446.5, 845.5, 1654.8" \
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
            "448.025, 480.777, 531.779, 610.783, 754.391, 1038.81, 1605.54", \
            "455.233, 488.084, 538.786, 614.99, 760.698, 1045.51, 1612.35", \
            "472.747, 504.598, 556.2, 634.904, 776.213, 1061.43, 1625.36", \
            "502.804, 535.555, 585.957, 664.962, 807.87, 1089.79, 1652.22", \
            "563.019, 595.77, 646.772, 725.376, 868.384, 1151.2, 1714.83", \
            "683.848, 716.499, 767.401, 846.505, 989.314, 1272.63, 1836.46", \
            "924.807, 957.358, 1008.36, 1087.86, 1230.77, 1514.29, 2081.32" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "98.1, 129.2, 177.1, 258.8, 439.1, 839.1, 1648.9", \
            "97.8, 129.4, 177.1, 258.7, 439, 839.1, 1649.1", \
            "98.1, 129.2, 177, 258.9, 438.7, 839.1, 1649.1", \
            "98.5, 129.5, 177.3, 258.7, 438.9, 839, 1649.1", \
            "98.7, 129.5, 177.6, 259.2, 438.9, 839.1, 1649.2", \
            "99.8, 129.8, 178.2, 259.5, 439.7, 839.2, 1649", \
            "103.1, 132.7, 179.9, 261.7, 441.4, 839.5, 1649" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00086985, 0.000871294, 0.000873353, 0.000875131, 0.000877111, 0.000873632, 0.000871048", \
            "0.000867905, 0.000869917, 0.000870556, 0.000872976, 0.000873912, 0.000874669, 0.000867126", \
            "0.000864202, 0.000865763, 0.000868682, 0.000870202, 0.000866467, 0.000873305, 0.000859492", \
            "0.000862003, 0.000864209, 0.000865214, 0.000866698, 0.000866497, 0.000872777, 0.000860329", \
            "0.00085758, 0.000861165, 0.000859057, 0.000861654, 0.000868654, 0.000861023, 0.000859152", \
            "0.000859425, 0.00085955, 0.000856822, 0.000859112, 0.00086286, 0.000860827, 0.00084579", \
            "0.000852637, 0.000855911, 0.000860795, 0.000855196, 0.00084569, 0.000865304, 0.000881854" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.000845005, 0.000847783, 0.00084967, 0.000851261, 0.000851168, 0.000848769, 0.000847796", \
            "0.000843921, 0.000845841, 0.000848157, 0.000849558, 0.000850393, 0.000852449, 0.000849006", \
            "0.000840252, 0.000841653, 0.000845185, 0.000847759, 0.000848314, 0.00085067, 0.000856903", \
            "0.00083833, 0.00083956, 0.000840931, 0.000846098, 0.000839447, 0.000844527, 0.000860546", \
            "0.000833676, 0.000834942, 0.000837921, 0.000840216, 0.000845965, 0.000845678, 0.000854115", \
            "0.000828789, 0.000829032, 0.000836016, 0.000830731, 0.000835663, 0.000827036, 0.000796675", \
            "0.000821776, 0.00081514, 0.000822793, 0.000818014, 0.000824954, 0.000808346, 0.000833797" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00119787;
      rise_capacitance : 0.00120252;
      fall_capacitance : 0.00119321;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("285.018, 287.179, 414.644, 1334.04");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("319.344, 310.967, 382.902, 1334.04");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000350553, 0.000348975, 0.000345826, 0.000344377, 0.000341404, 0.000342271, 0.000339209");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000339321, 0.000338856, 0.000335572, 0.000334735, 0.000331826, 0.000325361, 0.000322001");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00327794;
      rise_capacitance : 0.0041811;
      fall_capacitance : 0.00237478;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "47.6193, 62.1107, 144.217, 496.293", \
            "0.126756, 20.4792, 113.736, 469.081", \
            "-87.1745, -74.4522, 12.9854, 370.063", \
            "-380.382, -368.243, -314.954, 6.43005" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "273.529, 284.679, 364.877, 734.988", \
            "241.292, 252.275, 332.618, 702.563", \
            "180.232, 191.672, 268.15, 621.736", \
            "177.986, 177.856, 199.19, 464.555" \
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
            "142.861, 120.226, 132.362, 483.433", \
            "168.417, 145.438, 155.189, 499.016", \
            "258.709, 235.951, 229.63, 562.558", \
            "606.216, 584.363, 513.474, 652.889" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-66.5621, -77.9821, -157.981, -447.071", \
            "-56.4374, -66.0252, -137.589, -427.795", \
            "-53.784, -55.3906, -91.8654, -364.171", \
            "62.3507, 57.2409, 12.7129, -215.781" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00398328;
      rise_capacitance : 0.00368253;
      fall_capacitance : 0.00428403;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-83.9276, -58.9549, 31.9506, 352.672", \
            "-111.718, -86.4724, 3.82782, 323.866", \
            "-211.55, -186.053, -96.3709, 221.079", \
            "-594.821, -569.604, -481.13, -177.092" \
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
            "188.464, 154.183, 73.0029, -191.519", \
            "215.019, 180.818, 99.0651, -166.551", \
            "308.977, 276.191, 193.776, -72.0956", \
            "680.803, 647.618, 562.546, 299.44" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("293.339, 327.801, 483.345, 1334.04");
        }
      }
    }
  }
}
