/* skaff_dfrs_1 at ff_0p33V_125C: characterized by skaff with ngspice (mos_ff, 0.33 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=c7693404700a6474 figures=99f62c8ab8e3d667 */
library (skaff_sg13g2_ff_0p33V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 0.33;
  operating_conditions (ff_0p33V_125C) {
    process : 1;
    temperature : 125;
    voltage : 0.33;
  }
  default_operating_conditions : ff_0p33V_125C;
  default_max_transition : 40;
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
    index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.25, 2.5, 10, 40");
    index_2 ("0.25, 2.5, 10, 40");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.25, 2.5, 10, 40");
  }
  cell (skaff_dfrs_1) {
    area : 76.2048;
    cell_leakage_power : 10460.3;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 11875.5;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 9150.03;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 10105.3;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 11442.3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 10055.6;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 7330.25;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 8275.91;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 9612.94;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 12835.3;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 11815.1;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 12773.8;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 14119.9;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 10670.4;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 10672.7;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 13473.3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 9758.59;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 8435.56;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 8128.68;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 9336.37;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 9339.16;
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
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
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "8.02626, 8.34309, 8.86577, 9.70555, 11.0744, 13.2857, 17.2213", \
            "8.4261, 8.74278, 9.26502, 10.1062, 11.4751, 13.6887, 17.6317", \
            "9.24209, 9.55879, 10.0812, 10.9224, 12.2917, 14.5059, 18.4509", \
            "10.6305, 10.947, 11.4695, 12.3109, 13.6803, 15.8947, 19.8403", \
            "13.34, 13.6564, 14.1788, 15.0199, 16.389, 18.6031, 22.5484", \
            "17.8601, 18.1752, 18.6952, 19.5338, 20.9006, 23.1136, 27.0583", \
            "24.4496, 24.7611, 25.277, 26.1105, 27.473, 29.6835, 33.6265" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.62447, 1.82517, 2.19405, 2.87859, 4.09327, 6.40352, 11.3324", \
            "1.62435, 1.82541, 2.19369, 2.87856, 4.09344, 6.4037, 11.332", \
            "1.62428, 1.8252, 2.1938, 2.8786, 4.09347, 6.40374, 11.3326", \
            "1.62503, 1.82543, 2.19401, 2.87823, 4.09339, 6.40373, 11.3328", \
            "1.6234, 1.82439, 2.19269, 2.87801, 4.09375, 6.40434, 11.3326", \
            "1.61583, 1.81717, 2.18725, 2.87342, 4.09255, 6.40484, 11.3335", \
            "1.61421, 1.80971, 2.18316, 2.87073, 4.09044, 6.40482, 11.3332" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "5.90296, 6.21227, 6.7472, 7.63994, 9.11281, 11.4913, 15.6531", \
            "6.30847, 6.61787, 7.15278, 8.04718, 9.52049, 11.9012, 16.0701", \
            "7.13076, 7.44084, 7.97668, 8.87203, 10.3461, 12.7278, 16.8988", \
            "8.51042, 8.82081, 9.35718, 10.2531, 11.7277, 14.11, 18.2821", \
            "11.1383, 11.445, 11.977, 12.8693, 14.3422, 16.7246, 20.8979", \
            "15.5172, 15.8149, 16.3338, 17.2137, 18.6786, 21.0576, 25.2314", \
            "21.8713, 22.1885, 22.7246, 23.6166, 25.0918, 27.476, 31.6525" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.57115, 1.84326, 2.33449, 3.19556, 4.63487, 7.25091, 12.6618", \
            "1.57305, 1.84514, 2.33598, 3.19682, 4.63563, 7.25103, 12.6619", \
            "1.5772, 1.84951, 2.34016, 3.20017, 4.63778, 7.25226, 12.662", \
            "1.57962, 1.85247, 2.34391, 3.20392, 4.64081, 7.25374, 12.6628", \
            "1.56526, 1.83968, 2.33547, 3.20038, 4.64018, 7.25358, 12.6627", \
            "1.58251, 1.84426, 2.32846, 3.18934, 4.63288, 7.25058, 12.6619", \
            "1.85877, 2.08152, 2.51062, 3.31553, 4.71495, 7.30136, 12.6851" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "9.00917, 9.37987, 10.0043, 11.0081, 12.5358, 15.0673, 19.202", \
            "9.27471, 9.64546, 10.2699, 11.2743, 12.8027, 15.3318, 19.4714", \
            "9.82622, 10.1969, 10.8214, 11.8257, 13.3539, 15.8822, 20.0231", \
            "10.7678, 11.1385, 11.7629, 12.7668, 14.2944, 16.8141, 20.9559", \
            "12.6956, 13.0658, 13.6892, 14.6913, 16.217, 18.6758, 22.8185", \
            "16.4267, 16.8176, 17.4618, 18.4718, 19.9867, 22.2882, 26.3402", \
            "21.506, 22.0217, 22.856, 24.0851, 25.728, 28.0596, 32.1084" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.23084, 2.50778, 3.02516, 3.96763, 5.45807, 7.78414, 12.7587", \
            "2.23117, 2.50779, 3.02516, 3.96775, 5.45823, 7.78445, 12.7591", \
            "2.23187, 2.509, 3.02625, 3.96914, 5.46032, 7.78642, 12.7598", \
            "2.23575, 2.51246, 3.03045, 3.9738, 5.46718, 7.79321, 12.7636", \
            "2.24975, 2.52709, 3.04479, 3.98892, 5.48595, 7.8109, 12.7733", \
            "2.50847, 2.77281, 3.25823, 4.14567, 5.57638, 7.8516, 12.7899", \
            "3.48268, 3.73091, 4.22291, 5.11822, 6.37456, 8.31353, 12.9413" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "13.6023, 14.0562, 14.7845, 15.8682, 17.3635, 19.7508, 23.6955", \
            "13.9709, 14.4246, 15.1529, 16.2376, 17.7332, 20.1225, 24.0731", \
            "14.7098, 15.1637, 15.8918, 16.9767, 18.4724, 20.8617, 24.8138", \
            "15.9521, 16.406, 17.1342, 18.219, 19.7148, 22.1014, 26.0542", \
            "18.4242, 18.8779, 19.6061, 20.6909, 22.1866, 24.5663, 28.5194", \
            "22.7306, 23.1844, 23.9123, 24.9963, 26.4909, 28.8327, 32.7864", \
            "28.8451, 29.31, 30.0518, 31.1435, 32.6374, 34.849, 38.8028" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.66796, 2.86402, 3.23268, 4.08079, 5.38239, 7.27709, 11.5319", \
            "2.66788, 2.86395, 3.23288, 4.08072, 5.38244, 7.27718, 11.532", \
            "2.66784, 2.86404, 3.23275, 4.08072, 5.38262, 7.27714, 11.5321", \
            "2.66814, 2.86407, 3.23298, 4.08094, 5.38292, 7.27759, 11.5328", \
            "2.6687, 2.86468, 3.23367, 4.08135, 5.38334, 7.27851, 11.5333", \
            "2.67718, 2.87275, 3.24373, 4.09075, 5.39401, 7.28834, 11.538", \
            "2.8392, 3.01579, 3.35615, 4.17926, 5.4591, 7.3276, 11.5531" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00236722, 0.00236681, 0.00236637, 0.00236661, 0.00236713, 0.00236797, 0.00236924", \
            "0.00235591, 0.00235502, 0.00235461, 0.00235484, 0.00235572, 0.00235673, 0.00235687", \
            "0.00234512, 0.00234423, 0.00234374, 0.00234398, 0.00234479, 0.00234586, 0.00234587", \
            "0.00234796, 0.00234705, 0.00234653, 0.0023467, 0.00234741, 0.00234835, 0.00234829", \
            "0.00239553, 0.0023946, 0.00239407, 0.00239411, 0.00239449, 0.00239497, 0.00239442", \
            "0.00252818, 0.00252717, 0.00252642, 0.00252606, 0.00252578, 0.00252547, 0.00252449", \
            "0.00280528, 0.00280398, 0.00280278, 0.00280169, 0.0028005, 0.0027992, 0.0027974" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.0022942, 0.00229614, 0.00229904, 0.00230298, 0.0023062, 0.00230715, 0.00230621", \
            "0.00228385, 0.00228532, 0.00228825, 0.00229223, 0.00229579, 0.00229696, 0.00229496", \
            "0.0022726, 0.00227407, 0.00227691, 0.00228085, 0.00228437, 0.00228566, 0.00228366", \
            "0.00227112, 0.00227254, 0.00227528, 0.00227902, 0.00228236, 0.00228366, 0.0022819", \
            "0.00230024, 0.00230134, 0.00230352, 0.0023065, 0.00230927, 0.00231065, 0.00230925", \
            "0.00240546, 0.00240535, 0.00240592, 0.00240722, 0.00240884, 0.00240999, 0.00240931", \
            "0.00267336, 0.00267127, 0.00266904, 0.0026671, 0.00266581, 0.00266502, 0.00266342" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00206007;
      rise_capacitance : 0.00206072;
      fall_capacitance : 0.00205941;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("6.09994, 6.6807, 13.5765, 29.8764");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("9.0901, 8.79859, 11.9158, 19.3821");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.000905153, 0.0008935, 0.000881243, 0.000878145, 0.000901312, 0.000987178, 0.00120138");
        }
        fall_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.00111723, 0.00110943, 0.00109805, 0.00109042, 0.00110484, 0.00117781, 0.0013727");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0015773;
      rise_capacitance : 0.00175405;
      fall_capacitance : 0.00140056;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "3.20611, 4.00889, 7.67584, 20.8277", \
            "1.81089, 2.62368, 6.31805, 19.3548", \
            "-2.38089, -1.60876, 2.01926, 14.6961", \
            "-11.6155, -10.8673, -7.78617, 4.00793" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.00491, 6.77727, 10.4792, 25.1886", \
            "4.61042, 5.38006, 9.07447, 23.5787", \
            "2.48, 2.99653, 6.47557, 20.32", \
            "-0.811603, -0.404987, 2.43495, 15.1518" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "1.82933, 1.42487, 4.11084, 18.5894", \
            "2.93804, 2.43745, 4.5959, 17.5813", \
            "6.43559, 5.623, 5.50942, 13.7426", \
            "14.6949, 13.8414, 11.7735, 12.9471" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-0.550843, -1.25338, -1.46394, 2.83384", \
            "0.0652291, -0.459075, -0.991446, 2.65887", \
            "1.66954, 1.28861, 0.084346, 1.97627", \
            "4.67386, 4.44121, 2.45097, -1.68345" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00470604;
      rise_capacitance : 0.00460315;
      fall_capacitance : 0.00480894;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "0.957505, 2.10321, 5.55743, 21.2778", \
            "-0.417002, 0.723811, 4.15761, 19.3857", \
            "-4.87062, -3.75133, -0.305778, 13.8186", \
            "-15.9997, -14.8504, -11.5489, 1.20488" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "2.05658, 1.07721, -2.19663, -11.2336", \
            "3.2605, 2.28173, -0.972821, -10.0129", \
            "7.31292, 6.26331, 3.01832, -6.20036", \
            "17.8786, 16.6561, 13.6268, 3.92265" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("7.70267, 8.58057, 13.4243, 22.1851");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00128625;
      rise_capacitance : 0.00128441;
      fall_capacitance : 0.00128809;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.99764, 8.2194, 12.3427, 25.2167", \
            "5.62176, 6.84389, 10.9555, 23.8254", \
            "2.12433, 3.34131, 7.44433, 20.0009", \
            "-5.24798, -4.01635, 0.0200707, 12.0069" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-3.0865, -4.30504, -8.3926, -20.265", \
            "-1.91349, -3.12201, -7.21202, -19.0465", \
            "1.59841, 0.377403, -3.67999, -15.4539", \
            "9.57998, 8.37122, 4.30425, -7.15281" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("10.4177, 10.6673, 15.002, 27.2443");
        }
      }
    }
  }
}
