/* skaff_sdfr_1 at ff_0p33V_125C: characterized by skaff with ngspice (mos_ff, 0.33 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=5ba4dc5c9374a491 figures=127369056b822cc3 */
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
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 8992.5;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 7101.46;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 6795.43;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 6785.48;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 7098.94;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 7356.12;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 7346.22;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 7659.57;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 7662.01;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 8563.95;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 8560.41;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 8547.06;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 8550.6;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 7999.78;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 7986.33;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 7989.95;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 8003.39;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 8428.84;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 10822.5;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 10799.3;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 8433.22;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 11383.2;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 11360;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 8993.83;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 8989.39;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 9894.74;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 9891.21;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 9882.95;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 9886.46;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 9330.58;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 9322.22;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 9325.8;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 9334.19;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 8737.37;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 10077.5;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 10070;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 8726.73;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 9287.46;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 9298.05;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 10638.1;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 10630.6;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 10730.1;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 10725.9;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 8366.6;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 8343.34;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 7782.59;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 10169.5;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 10165.3;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 7805.86;
    }
    ff (IQ,IQN) {
      next_state : "(SE&SI)|(!SE&D)";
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
            "8.05232, 8.36411, 8.88322, 9.72384, 11.0946, 13.3022, 17.2541", \
            "8.45215, 8.76391, 9.28267, 10.1246, 11.4955, 13.7055, 17.6652", \
            "9.26946, 9.58125, 10.1001, 10.9421, 12.3134, 14.524, 18.4856", \
            "10.6604, 10.9723, 11.4912, 12.3334, 13.7048, 15.9155, 19.8776", \
            "13.3718, 13.6837, 14.2024, 15.0445, 16.4155, 18.6259, 22.5878", \
            "17.8679, 18.1786, 18.6956, 19.5356, 20.9047, 23.1138, 27.0751", \
            "24.4047, 24.7124, 25.2263, 26.0622, 27.4274, 29.6337, 33.5938" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.65429, 1.85566, 2.22755, 2.91435, 4.1209, 6.44832, 11.3416", \
            "1.65425, 1.8558, 2.22727, 2.91442, 4.12078, 6.44833, 11.3418", \
            "1.65463, 1.85587, 2.22738, 2.91429, 4.12084, 6.44843, 11.3416", \
            "1.65466, 1.85579, 2.22749, 2.9146, 4.12071, 6.4481, 11.3419", \
            "1.6543, 1.85449, 2.22687, 2.91392, 4.12088, 6.44878, 11.3421", \
            "1.64779, 1.85001, 2.22254, 2.91105, 4.12006, 6.4492, 11.3423", \
            "1.64787, 1.84807, 2.22078, 2.90981, 4.11882, 6.44918, 11.3427" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "6.29033, 6.64496, 7.25087, 8.23802, 9.82071, 12.2873, 16.5082", \
            "6.69429, 7.04895, 7.65446, 8.64287, 10.2258, 12.6946, 16.9231", \
            "7.5183, 7.87377, 8.48036, 9.4698, 11.0535, 13.5233, 17.7539", \
            "8.9049, 9.26152, 9.8698, 10.8609, 12.4458, 14.9165, 19.1482", \
            "11.5313, 11.8855, 12.4919, 13.4824, 15.0676, 17.5392, 21.7722", \
            "15.8594, 16.1993, 16.7882, 17.7645, 19.3416, 21.8103, 26.0435", \
            "22.1606, 22.502, 23.0856, 24.0532, 25.6258, 28.0927, 32.3288" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.88928, 2.18299, 2.69581, 3.56846, 4.97769, 7.53196, 12.8158", \
            "1.88999, 2.18355, 2.69624, 3.56877, 4.97777, 7.53207, 12.8158", \
            "1.89542, 2.18891, 2.70129, 3.57279, 4.98024, 7.53314, 12.8159", \
            "1.90282, 2.19696, 2.70992, 3.58029, 4.98548, 7.53571, 12.8168", \
            "1.8913, 2.1903, 2.70961, 3.58554, 4.99118, 7.53821, 12.8172", \
            "1.86733, 2.16064, 2.67867, 3.56404, 4.98162, 7.53494, 12.8166", \
            "2.04815, 2.30077, 2.7703, 3.61603, 5.0166, 7.56267, 12.8332" \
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
            "9.56691, 9.95871, 10.6232, 11.691, 13.2711, 15.585, 19.6254", \
            "9.9044, 10.2963, 10.9606, 12.0294, 13.6103, 15.9271, 19.975", \
            "10.6154, 11.0072, 11.6716, 12.7404, 14.3214, 16.6391, 20.6895", \
            "11.8356, 12.2275, 12.8917, 13.9602, 15.5405, 17.8581, 21.9095", \
            "14.3249, 14.7164, 15.3799, 16.4469, 18.0257, 20.342, 24.3928", \
            "19.3183, 19.7078, 20.3674, 21.4269, 22.996, 25.3038, 29.3493", \
            "27.7977, 28.3056, 29.1359, 30.3743, 32.0211, 34.3288, 38.3534" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.34426, 2.62364, 3.10213, 3.99237, 5.36044, 7.64531, 12.6776", \
            "2.34445, 2.62369, 3.10222, 3.99242, 5.36046, 7.64503, 12.6775", \
            "2.34448, 2.62383, 3.10228, 3.99315, 5.36184, 7.64586, 12.6778", \
            "2.34498, 2.62443, 3.10284, 3.99628, 5.36625, 7.6499, 12.6797", \
            "2.34902, 2.62821, 3.11058, 4.00614, 5.37934, 7.66132, 12.6848", \
            "2.46505, 2.71739, 3.18998, 4.05753, 5.40629, 7.67432, 12.6898", \
            "3.51252, 3.76888, 4.23647, 5.03753, 6.1326, 8.04169, 12.781" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00231455, 0.00231423, 0.00231351, 0.00231313, 0.00231318, 0.00231374, 0.00231484", \
            "0.00230395, 0.00230306, 0.00230235, 0.00230198, 0.00230236, 0.00230312, 0.00230306", \
            "0.00229452, 0.00229359, 0.00229281, 0.00229243, 0.00229275, 0.00229355, 0.0022934", \
            "0.00229953, 0.00229862, 0.00229781, 0.00229736, 0.0022976, 0.00229823, 0.00229818", \
            "0.00235013, 0.0023492, 0.00234835, 0.00234781, 0.00234775, 0.00234785, 0.00234727", \
            "0.00248783, 0.00248685, 0.0024858, 0.00248483, 0.00248411, 0.00248352, 0.00248237", \
            "0.00277313, 0.00277184, 0.00277033, 0.00276868, 0.00276704, 0.00276548, 0.00276345" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00204011, 0.0020415, 0.00204341, 0.00204617, 0.00204838, 0.00204857, 0.00204705", \
            "0.00202915, 0.00203, 0.00203193, 0.00203474, 0.00203729, 0.0020377, 0.00203514", \
            "0.00201702, 0.0020178, 0.00201966, 0.00202241, 0.00202492, 0.00202547, 0.00202292", \
            "0.00201477, 0.00201555, 0.00201729, 0.00201984, 0.00202215, 0.0020227, 0.00202051", \
            "0.00204189, 0.00204238, 0.0020436, 0.00204542, 0.00204715, 0.00204765, 0.00204572", \
            "0.00214103, 0.00214049, 0.00214027, 0.00214056, 0.00214116, 0.00214148, 0.00214013", \
            "0.00239707, 0.00239478, 0.00239205, 0.00238937, 0.00238726, 0.0023858, 0.00238366" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00205778;
      rise_capacitance : 0.00205814;
      fall_capacitance : 0.00205741;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("6.52137, 6.94771, 13.4885, 29.6767");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("12.5088, 12.1468, 13.0865, 20.0804");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.000889462, 0.000877771, 0.000865951, 0.00086414, 0.000889085, 0.000976239, 0.00119067");
        }
        fall_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.00111905, 0.00111131, 0.00110073, 0.00109504, 0.00111163, 0.00118581, 0.00138067");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00164731;
      rise_capacitance : 0.00167381;
      fall_capacitance : 0.00162081;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.51647, 7.19998, 10.6548, 24.7027", \
            "5.13953, 5.83465, 9.28813, 23.2543", \
            "0.803653, 1.50369, 4.97096, 18.643", \
            "-8.85224, -8.16334, -4.98868, 7.94395" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "11.664, 12.2237, 15.748, 32.6757", \
            "10.2101, 10.7683, 14.2902, 31.2501", \
            "7.12339, 7.67217, 11.1815, 28.0272", \
            "3.2411, 3.71806, 6.8471, 22.6286" \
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
            "0.790826, 0.871509, 4.81638, 23.3608", \
            "1.87109, 1.7688, 5.28891, 22.8061", \
            "5.2785, 4.71414, 5.50935, 19.6525", \
            "13.3872, 12.6719, 10.6541, 16.0296" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-3.30078, -3.84224, -6.98259, -9.93993", \
            "-2.53811, -3.07118, -6.22714, -10.2574", \
            "-1.065, -1.52836, -4.41645, -11.2155", \
            "1.50241, 1.10876, -1.57429, -13.3397" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00155153;
      rise_capacitance : 0.00150976;
      fall_capacitance : 0.00159331;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.74445, 7.34203, 10.7346, 24.759", \
            "5.38938, 5.97516, 9.36279, 23.3161", \
            "1.04124, 1.65173, 5.05414, 18.7228", \
            "-8.59161, -8.00421, -4.87649, 8.01225" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "11.448, 12.0945, 15.6841, 32.6757", \
            "9.98964, 10.6278, 14.2342, 31.2501", \
            "6.8858, 7.5488, 11.1261, 28.0272", \
            "3.08472, 3.61198, 6.791, 22.6286" \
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
            "0.610844, 0.794022, 4.76848, 23.3608", \
            "1.69472, 1.69074, 5.23291, 22.8061", \
            "5.04091, 4.59077, 5.42617, 19.6525", \
            "13.1787, 12.5128, 10.542, 15.9613" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-3.0968, -3.72601, -6.9347, -9.9681", \
            "-2.34704, -2.96189, -6.18981, -10.2882", \
            "-0.874928, -1.40499, -4.38873, -11.2554", \
            "1.71092, 1.21484, -1.57429, -13.3397" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00333189;
      rise_capacitance : 0.00331945;
      fall_capacitance : 0.00334432;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "7.94434, 9.16296, 13.0497, 22.646", \
            "6.57986, 7.80186, 11.6772, 21.2785", \
            "2.22916, 3.45293, 7.35537, 16.9658", \
            "-7.3927, -6.14774, -2.35228, 7.05604" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "12.9359, 14.0317, 17.2329, 22.5897", \
            "11.4741, 12.5794, 15.7834, 21.1242", \
            "8.35883, 9.47337, 12.6787, 18.004", \
            "4.44, 5.57453, 8.69819, 13.8861" \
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
            "-0.253073, -1.49182, -4.97086, -11.8557", \
            "0.754091, -0.479446, -4.08071, -11.4305", \
            "3.87675, 2.69088, -1.03392, -9.61817", \
            "11.8756, 10.7094, 6.95196, -1.93348" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-4.50067, -5.59859, -8.78677, -13.8842", \
            "-3.74328, -4.85104, -8.01894, -13.1284", \
            "-2.2054, -3.32956, -6.46815, -11.495", \
            "0.407755, -0.747713, -3.87413, -8.83186" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0064833;
      rise_capacitance : 0.00646706;
      fall_capacitance : 0.00649954;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "1.21298, 2.37, 5.59354, 21.1528", \
            "-0.122107, 1.01028, 4.21137, 19.2101", \
            "-4.68454, -3.55447, -0.352368, 13.3718", \
            "-16.3063, -15.1649, -11.8882, 0.430866" \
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
            "2.1227, 1.09105, -2.22469, -10.1371", \
            "3.34082, 2.31525, -1.00106, -8.89901", \
            "7.48803, 6.41664, 3.15266, -5.02591", \
            "18.3393, 17.1805, 14.132, 5.1698" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("8.18921, 9.45357, 16.1502, 34.0821");
        }
      }
    }
  }
}
