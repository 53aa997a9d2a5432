/* skaff_dfre_1 at ff_0p33V_125C: characterized by skaff with ngspice (mos_ff, 0.33 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=f9b0bf24a7dda2f1 figures=d548a4bf733a0779 */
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
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 9010.39;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 7103.54;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 7103.1;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 7357.07;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 7662.02;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 8563.95;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 8551.57;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 8000.74;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 8003.39;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 8444.7;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 8465.4;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 11391.2;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 8989.42;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 9894.75;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 9894.25;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 9338.49;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 9334.26;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 9285.49;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 11956.1;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 10060;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 8729.56;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 8188.88;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 9531.14;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 12056.8;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 8343.52;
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
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "8.04502, 8.35157, 8.85983, 9.67773, 11.0197, 13.2605, 17.2359", \
            "8.44489, 8.75157, 9.25933, 10.0784, 11.4206, 13.6637, 17.6471", \
            "9.26208, 9.56877, 10.0767, 10.8959, 12.2384, 14.4822, 18.4675", \
            "10.653, 10.9598, 11.4677, 12.2871, 13.6297, 15.8736, 19.8595", \
            "13.3642, 13.671, 14.1787, 14.998, 16.3402, 18.5838, 22.5695", \
            "17.8598, 18.1654, 18.6714, 19.4888, 20.829, 23.0714, 27.0565", \
            "24.3954, 24.6984, 25.2013, 26.0149, 27.3517, 29.591, 33.5746" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.63312, 1.82538, 2.18038, 2.84892, 4.10025, 6.48567, 11.3909", \
            "1.63315, 1.82554, 2.18069, 2.84895, 4.10024, 6.4857, 11.3908", \
            "1.63311, 1.82582, 2.18057, 2.84889, 4.10031, 6.48574, 11.3907", \
            "1.63341, 1.82593, 2.1806, 2.84873, 4.10015, 6.48566, 11.3908", \
            "1.63267, 1.82475, 2.17967, 2.84867, 4.10057, 6.4862, 11.3915", \
            "1.62666, 1.82044, 2.17635, 2.84636, 4.09945, 6.48641, 11.3914", \
            "1.62682, 1.81626, 2.17236, 2.84424, 4.09872, 6.48562, 11.3918" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "6.28485, 6.63267, 7.22462, 8.18399, 9.73007, 12.2479, 16.5093", \
            "6.68876, 7.03682, 7.62831, 8.58886, 10.1352, 12.6553, 16.9243", \
            "7.51281, 7.86162, 8.45419, 9.41578, 10.963, 13.484, 17.7552", \
            "8.89935, 9.24933, 9.84355, 10.8068, 12.3553, 14.8771, 19.1493", \
            "11.5257, 11.8734, 12.4657, 13.4284, 14.9772, 17.4997, 21.773", \
            "15.8531, 16.1867, 16.7618, 17.7104, 19.2512, 21.7703, 26.0435", \
            "22.1513, 22.4864, 23.0559, 23.9954, 25.532, 28.0491, 32.3237" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.86022, 2.14221, 2.63386, 3.48444, 4.96254, 7.59676, 12.9103", \
            "1.861, 2.14279, 2.63427, 3.4848, 4.96258, 7.59666, 12.9103", \
            "1.86624, 2.1484, 2.63924, 3.48882, 4.96507, 7.59786, 12.9105", \
            "1.87362, 2.15625, 2.64775, 3.49655, 4.97022, 7.60026, 12.9112", \
            "1.86255, 2.14921, 2.64743, 3.50167, 4.97578, 7.60234, 12.9113", \
            "1.83826, 2.12017, 2.61752, 3.48028, 4.96529, 7.59815, 12.9099", \
            "2.01486, 2.25743, 2.70553, 3.53208, 4.9997, 7.62452, 12.9242" \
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
            "9.54483, 9.92896, 10.5781, 11.6188, 13.1695, 15.5251, 19.6089", \
            "9.88259, 10.2669, 10.9158, 11.9575, 13.5089, 15.8675, 19.959", \
            "10.5933, 10.9776, 11.6266, 12.6682, 14.2199, 16.5793, 20.6732", \
            "11.8133, 12.1975, 12.8465, 13.8877, 15.4387, 17.798, 21.8929", \
            "14.3034, 14.6874, 15.3355, 16.3753, 17.9246, 20.2819, 24.3764", \
            "19.2965, 19.6788, 20.3235, 21.3566, 22.8968, 25.2451, 29.3333", \
            "27.7587, 28.2579, 29.072, 30.2855, 31.9099, 34.2603, 38.327" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.30627, 2.57442, 3.03554, 3.84425, 5.37603, 7.84683, 12.9034", \
            "2.30618, 2.57431, 3.03562, 3.84438, 5.37623, 7.84636, 12.9031", \
            "2.30626, 2.57454, 3.03593, 3.84502, 5.37703, 7.84728, 12.9032", \
            "2.30689, 2.57518, 3.03654, 3.84782, 5.38086, 7.85103, 12.9055", \
            "2.31103, 2.57871, 3.04088, 3.85628, 5.3896, 7.85925, 12.9105", \
            "2.40629, 2.63998, 3.08146, 3.91222, 5.41763, 7.86943, 12.9133", \
            "3.46509, 3.71001, 4.09616, 4.88874, 6.19421, 8.29924, 13.0394" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00244205, 0.0024417, 0.002441, 0.00244078, 0.00244092, 0.00244158, 0.00244273", \
            "0.00243145, 0.00243053, 0.00242984, 0.00242962, 0.00243012, 0.00243095, 0.00243095", \
            "0.00242202, 0.00242111, 0.00242035, 0.00242011, 0.00242057, 0.00242143, 0.0024213", \
            "0.00242719, 0.00242625, 0.00242545, 0.00242517, 0.00242554, 0.00242622, 0.00242619", \
            "0.00247796, 0.00247704, 0.00247619, 0.00247578, 0.00247585, 0.0024761, 0.00247544", \
            "0.00261587, 0.00261485, 0.00261383, 0.00261299, 0.00261239, 0.00261187, 0.00261078", \
            "0.00290129, 0.0029, 0.00289849, 0.00289697, 0.00289548, 0.00289399, 0.00289201" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00209819, 0.00209959, 0.00210152, 0.0021044, 0.00210663, 0.00210682, 0.00210524", \
            "0.00208774, 0.00208861, 0.00209058, 0.00209349, 0.00209609, 0.00209648, 0.00209388", \
            "0.00207659, 0.00207745, 0.00207933, 0.0020822, 0.00208475, 0.00208528, 0.0020827", \
            "0.00207607, 0.00207687, 0.00207864, 0.0020813, 0.00208365, 0.00208418, 0.00208195", \
            "0.0021061, 0.00210662, 0.00210785, 0.00210978, 0.00211155, 0.00211206, 0.00211009", \
            "0.00220978, 0.00220927, 0.00220908, 0.00220942, 0.00221007, 0.00221036, 0.00220905", \
            "0.00247207, 0.00246981, 0.00246711, 0.00246459, 0.0024626, 0.00246107, 0.00245893" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00204793;
      rise_capacitance : 0.00204819;
      fall_capacitance : 0.00204768;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("6.94114, 7.28613, 13.4831, 29.6709");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("12.5636, 12.2008, 13.1228, 20.1107");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.000889088, 0.000877375, 0.000865505, 0.000863748, 0.000888703, 0.00097587, 0.00119029");
        }
        fall_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.00111977, 0.00111203, 0.0011015, 0.00109576, 0.00111238, 0.00118657, 0.00138142");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00152895;
      rise_capacitance : 0.00147008;
      fall_capacitance : 0.00158782;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.77427, 7.37403, 10.7574, 24.8017", \
            "5.39953, 6.00126, 9.39265, 23.3346", \
            "1.06315, 1.67406, 5.07756, 18.7536", \
            "-8.59226, -8.00516, -4.87862, 8.07469" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "11.5336, 12.1871, 15.7994, 32.8843", \
            "10.0698, 10.7287, 14.3545, 31.451", \
            "6.97619, 7.61777, 11.2302, 28.2549", \
            "3.13321, 3.7142, 6.89829, 22.8931" \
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
            "0.586446, 0.755286, 4.75124, 23.3561", \
            "1.66466, 1.65932, 5.21324, 22.8331", \
            "5.01613, 4.59026, 5.37079, 19.7307", \
            "13.1261, 12.5126, 10.5988, 16.3723" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-3.11789, -3.74809, -6.96005, -10.0727", \
            "-2.35943, -2.97447, -6.20286, -10.3731", \
            "-0.896916, -1.42743, -4.41241, -11.3282", \
            "1.71332, 1.16445, -1.57064, -13.3328" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00324734;
      rise_capacitance : 0.00324174;
      fall_capacitance : 0.00325295;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "12.109, 13.3097, 17.2194, 31.5325", \
            "10.6573, 11.852, 15.7722, 30.0622", \
            "7.54613, 8.75226, 12.6713, 26.7778", \
            "3.75857, 4.93386, 8.69287, 21.8005" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "5.76727, 6.574, 9.38527, 17.1697", \
            "4.54772, 5.34597, 8.1615, 15.9589", \
            "0.873169, 1.67406, 4.49556, 12.2464", \
            "-7.44577, -6.67944, -3.98133, 3.29456" \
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
            "-7.76929, -8.94827, -12.8795, -26.7167", \
            "-6.61851, -7.81109, -11.7244, -25.5566", \
            "-4.79145, -5.99004, -9.84445, -23.1849", \
            "-1.72616, -2.91877, -6.61789, -19.2056" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-0.648333, -1.47705, -2.60422, -0.919915", \
            "0.254758, -0.524956, -2.00576, -1.0531", \
            "3.04512, 2.27197, -0.061242, -1.46758", \
            "10.4162, 9.64905, 7.12184, 2.78303" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00647485;
      rise_capacitance : 0.00646054;
      fall_capacitance : 0.00648915;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "1.21178, 2.3674, 5.60384, 21.1406", \
            "-0.12258, 1.02422, 4.20691, 19.1992", \
            "-4.68367, -3.55443, -0.354475, 13.3642", \
            "-16.305, -15.164, -11.8887, 0.426484" \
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
            "2.12093, 1.09078, -2.22129, -10.129", \
            "3.33892, 2.31461, -0.99846, -8.9226", \
            "7.48584, 6.4153, 3.15364, -5.02059", \
            "18.3374, 17.1791, 14.1319, 5.1731" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("8.87722, 10.0789, 16.1714, 34.0072");
        }
      }
    }
  }
}
