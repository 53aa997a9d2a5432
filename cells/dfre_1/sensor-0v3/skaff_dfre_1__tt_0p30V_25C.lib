/* skaff_dfre_1 at tt_0p30V_25C: characterized by skaff with ngspice (mos_tt, 0.3 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=3d3ac916fef642e8 figures=a150dc229c1d942d */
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
      value : 18.1695;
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
      value : 21.7453;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 20.4642;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 25.8699;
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
      value : 18.0374;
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
            "559.18, 576.249, 604.303, 649.678, 725, 857.341, 1087.39", \
            "568.51, 585.527, 613.424, 658.907, 734.886, 866.727, 1095.59", \
            "586.954, 604.002, 632.009, 677.393, 753.382, 885.357, 1114.76", \
            "617.819, 634.853, 662.872, 708.259, 784.285, 916.314, 1145.85", \
            "679.986, 697.023, 725.044, 770.444, 846.488, 978.546, 1208.18", \
            "805.251, 822.299, 850.322, 895.736, 971.798, 1103.87, 1333.56", \
            "1053.04, 1070.08, 1098.12, 1143.54, 1219.61, 1351.69, 1581.4" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "88.8965, 99.4123, 119.34, 158.059, 233.536, 370.442, 645.163", \
            "88.8898, 99.4204, 119.363, 158.039, 233.542, 370.447, 645.164", \
            "88.8852, 99.414, 119.345, 158.043, 233.54, 370.439, 645.164", \
            "88.9053, 99.4229, 119.373, 158.049, 233.534, 370.442, 645.172", \
            "88.8905, 99.445, 119.353, 158.063, 233.551, 370.457, 645.172", \
            "88.944, 99.443, 119.375, 158.09, 233.548, 370.456, 645.179", \
            "89.008, 99.531, 119.441, 158.131, 233.569, 370.494, 645.19" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "424.417, 445.482, 479.889, 534.391, 622.268, 773.614, 1031.56", \
            "433.623, 454.626, 488.869, 543.462, 631.935, 782.836, 1039.68", \
            "452.152, 473.174, 507.504, 561.991, 650.467, 801.492, 1058.85", \
            "483.546, 504.577, 538.927, 593.424, 681.94, 833.014, 1090.49", \
            "547.334, 568.429, 602.85, 657.417, 745.966, 897.066, 1154.64", \
            "675.329, 696.553, 731.121, 785.795, 874.4, 1025.52, 1283.16", \
            "921.704, 943.077, 977.832, 1032.64, 1121.31, 1272.43, 1530.1" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "114.007, 128.533, 154.443, 202.283, 293.892, 459.535, 798.245", \
            "113.916, 128.445, 154.378, 202.215, 293.849, 459.531, 798.25", \
            "113.858, 128.386, 154.317, 202.2, 293.826, 459.512, 798.243", \
            "113.993, 128.503, 154.408, 202.236, 293.868, 459.529, 798.244", \
            "114.512, 128.96, 154.743, 202.477, 293.966, 459.564, 798.26", \
            "115.555, 129.867, 155.47, 202.929, 294.207, 459.653, 798.268", \
            "116.661, 131.011, 156.546, 203.776, 294.636, 459.762, 798.251" \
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
            "676.386, 699.438, 738.005, 799.744, 889.027, 1030.16, 1283.34", \
            "684.622, 707.631, 746.071, 807.918, 897.796, 1038.43, 1290.5", \
            "701.738, 724.776, 763.309, 825.074, 914.975, 1055.78, 1308.39", \
            "730.82, 753.851, 792.394, 854.158, 944.098, 1084.97, 1337.76", \
            "789.793, 812.826, 851.37, 913.147, 1003.09, 1143.97, 1396.9", \
            "909.198, 932.236, 970.777, 1032.54, 1122.49, 1263.34, 1516.32", \
            "1150.06, 1173.08, 1211.61, 1273.34, 1363.28, 1504.06, 1757.01" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "135.174, 149.513, 177.002, 230.677, 333.193, 495.321, 815.075", \
            "135.172, 149.503, 177.003, 230.674, 333.19, 495.299, 815.071", \
            "135.183, 149.528, 177, 230.682, 333.188, 495.292, 815.039", \
            "135.174, 149.529, 177.014, 230.677, 333.188, 495.296, 815.03", \
            "135.218, 149.534, 177.045, 230.703, 333.224, 495.342, 815.042", \
            "135.302, 149.634, 177.117, 230.815, 333.359, 495.568, 815.207", \
            "135.546, 149.863, 177.369, 231.108, 333.748, 496.095, 815.593" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00196704, 0.00196862, 0.00197117, 0.00197486, 0.00198052, 0.0019851, 0.0019903", \
            "0.00196424, 0.00196572, 0.00196848, 0.00197187, 0.00197687, 0.00198107, 0.00198682", \
            "0.00195979, 0.0019613, 0.00196391, 0.00196739, 0.00197175, 0.00197693, 0.00198152", \
            "0.00195409, 0.00195567, 0.00195809, 0.0019617, 0.00196609, 0.00197082, 0.00197547", \
            "0.001947, 0.00194853, 0.0019509, 0.00195448, 0.00195874, 0.00196341, 0.00196789", \
            "0.00194231, 0.00194378, 0.00194616, 0.00194958, 0.00195368, 0.00195814, 0.00196235", \
            "0.00195515, 0.0019566, 0.00195884, 0.00196212, 0.00196598, 0.00196991, 0.00197323" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00169466, 0.00169713, 0.0017008, 0.00170565, 0.00171178, 0.00171542, 0.00171786", \
            "0.00169226, 0.00169463, 0.00169852, 0.0017031, 0.00170866, 0.00171193, 0.00171473", \
            "0.001688, 0.0016904, 0.00169417, 0.00169882, 0.0017038, 0.00170804, 0.00170983", \
            "0.00168178, 0.00168424, 0.00168783, 0.00169264, 0.00169766, 0.00170151, 0.00170343", \
            "0.00167272, 0.00167511, 0.00167866, 0.00168342, 0.00168835, 0.00169219, 0.00169408", \
            "0.00166313, 0.00166545, 0.00166899, 0.00167359, 0.00167831, 0.00168203, 0.00168397", \
            "0.00165945, 0.00166163, 0.00166483, 0.00166897, 0.00167323, 0.00167668, 0.00167854" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00192808;
      rise_capacitance : 0.00192758;
      fall_capacitance : 0.00192857;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("486.088, 484.912, 515.681, 1165.88");
        }
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("959.417, 947.762, 920.694, 1105.56");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000730585, 0.000727656, 0.000723036, 0.000717058, 0.000709324, 0.000702136, 0.0007015");
        }
        fall_power (passive_power_7) {
          index_1 ("5, 20, 50, 100, 200, 400, 800");
          values ("0.000926802, 0.000924201, 0.000921049, 0.000916204, 0.000908258, 0.000898098, 0.000892185");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00135508;
      rise_capacitance : 0.00132574;
      fall_capacitance : 0.00138441;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "491.68, 497.751, 560.985, 895.154", \
            "460.803, 467.19, 530.225, 864.257", \
            "357.219, 363.82, 427.361, 761.359", \
            "-37.2257, -30.9052, 33.4817, 370.834" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "946.075, 957.206, 1019.47, 1358.41", \
            "907.184, 917.433, 980.217, 1318.79", \
            "791.174, 801.842, 864.241, 1203.3", \
            "521.93, 533.726, 596.868, 930.195" \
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
            "37.6258, 42.486, 103.274, 512.953", \
            "63.2093, 67.6993, 128.418, 534.312", \
            "147.981, 148.852, 189.139, 581.288", \
            "482.307, 472.79, 422.686, 633.823" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-271.89, -282.33, -343.476, -676.14", \
            "-244.67, -255.575, -316.767, -649.649", \
            "-189.899, -200.248, -261.647, -588.793", \
            "-52.5385, -61.6263, -115.358, -416.899" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00310175;
      rise_capacitance : 0.00308987;
      fall_capacitance : 0.00311362;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "977.356, 1005.17, 1097.09, 1460.46", \
            "938.06, 966.059, 1058.1, 1420.07", \
            "822.479, 850.145, 941.883, 1304.31", \
            "553.722, 582.824, 674.845, 1035.49" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "471.1, 487.654, 561.888, 866.487", \
            "442.277, 458.185, 533.109, 837.732", \
            "348.583, 364.918, 438.949, 744.523", \
            "0.176034, 16.3048, 91.9647, 394.963" \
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
            "-603.632, -632.39, -724.343, -1086.65", \
            "-571.957, -599.561, -691.76, -1053.55", \
            "-486.758, -514.219, -606.98, -968.999", \
            "-344.272, -373.212, -466.256, -818.323" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "-37.2837, -56.81, -131.383, -285.127", \
            "-13.54, -30.4537, -105.232, -263.837", \
            "61.6222, 43.4632, -28.7216, -211.393", \
            "349.53, 331.16, 256.984, -22.0556" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00615781;
      rise_capacitance : 0.00611613;
      fall_capacitance : 0.0061995;
      max_transition : 800;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("5, 50, 200, 800");
          index_2 ("5, 50, 200, 800");
          values ( \
            "64.4487, 95.5186, 182.827, 494.967", \
            "33.83, 64.6722, 152.347, 462.771", \
            "-69.1786, -37.9742, 48.4218, 357.302", \
            "-482.307, -453.906, -370.051, -59.1066" \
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
            "155.341, 127.477, 46.415, -272.514", \
            "182.303, 155.047, 75.5341, -244.546", \
            "275.361, 247.654, 169.439, -151.065", \
            "652.485, 621.974, 541.601, 225.818" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("5, 50, 200, 800");
          values ("639.2, 662.308, 789.746, 1420.34");
        }
      }
    }
  }
}
