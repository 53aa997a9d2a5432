/* skaff_dfr_1 at ff_0p33V_125C: characterized by skaff with ngspice (mos_ff, 0.33 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=3906c0c1d1c7b4e6 figures=0d2c5275f8c4ddad */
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
  cell (skaff_dfr_1) {
    area : 61.6896;
    cell_leakage_power : 8310.9;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 6697.07;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 6391;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 7596.91;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 7599.7;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 8020.1;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 10403.8;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 8930.49;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 8932.83;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 8337.3;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 9677.76;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 9756.7;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 7387.14;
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
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "8.04837, 8.36307, 8.88621, 9.73396, 11.108, 13.299, 17.2383", \
            "8.44843, 8.76262, 9.28555, 10.1348, 11.509, 13.7021, 17.6485", \
            "9.26479, 9.579, 10.102, 10.9514, 12.3259, 14.5196, 18.4682", \
            "10.6535, 10.9678, 11.4908, 12.3404, 13.715, 15.9089, 19.858", \
            "13.3645, 13.6786, 14.2017, 15.0509, 16.4252, 18.6188, 22.5676", \
            "17.8887, 18.2019, 18.7228, 19.5698, 20.942, 23.1344, 27.0826", \
            "24.4819, 24.7915, 25.3083, 26.1512, 27.5193, 29.709, 33.6557" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.65132, 1.85556, 2.23314, 2.92157, 4.10602, 6.41246, 11.3149", \
            "1.6511, 1.8556, 2.2331, 2.92155, 4.10615, 6.41258, 11.3146", \
            "1.65134, 1.85589, 2.23335, 2.92173, 4.10596, 6.41265, 11.3149", \
            "1.65158, 1.85573, 2.23302, 2.92123, 4.1062, 6.41239, 11.3149", \
            "1.65027, 1.8553, 2.23223, 2.92117, 4.10644, 6.41315, 11.3147", \
            "1.64419, 1.84847, 2.22819, 2.918, 4.10532, 6.41366, 11.3156", \
            "1.64224, 1.84821, 2.22643, 2.91638, 4.10463, 6.41387, 11.3154" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "6.13065, 6.47326, 7.0635, 8.03851, 9.61417, 12.0534, 16.2579", \
            "6.53884, 6.88143, 7.47193, 8.44884, 10.0249, 12.4664, 16.6774", \
            "7.36994, 7.71387, 8.30604, 9.28453, 10.8618, 13.3043, 17.5175", \
            "8.76283, 9.10813, 9.70216, 10.6824, 12.2609, 14.7043, 18.9187", \
            "11.401, 11.744, 12.3357, 13.3145, 14.8927, 17.3368, 21.5524", \
            "15.7754, 16.1065, 16.6826, 17.6477, 19.2173, 21.6583, 25.8742", \
            "22.1376, 22.4776, 23.0584, 24.0237, 25.5933, 28.0342, 32.2524" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "1.79634, 2.09296, 2.61796, 3.5107, 4.91969, 7.47208, 12.7708", \
            "1.79945, 2.096, 2.62022, 3.51239, 4.92063, 7.47261, 12.7711", \
            "1.80798, 2.10426, 2.62793, 3.51855, 4.92438, 7.47427, 12.7715", \
            "1.81701, 2.11393, 2.63768, 3.52676, 4.92995, 7.4768, 12.7723", \
            "1.80837, 2.10851, 2.63728, 3.53014, 4.93383, 7.47878, 12.7728", \
            "1.80627, 2.09741, 2.61846, 3.51409, 4.92482, 7.47516, 12.772", \
            "2.03569, 2.28709, 2.75446, 3.6006, 4.97969, 7.51082, 12.7904" \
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
            "9.54305, 9.93754, 10.6063, 11.6817, 13.2691, 15.5677, 19.6038", \
            "9.88191, 10.2761, 10.9448, 12.0214, 13.6096, 15.9109, 19.954", \
            "10.5935, 10.9877, 11.6564, 12.733, 14.3212, 16.6235, 20.6689", \
            "11.8137, 12.2079, 12.8765, 13.9527, 15.5403, 17.8424, 21.8888", \
            "14.3023, 14.6962, 15.364, 16.4386, 18.0247, 20.3255, 24.3713", \
            "19.2928, 19.6847, 20.3484, 21.4157, 22.9922, 25.2861, 29.3268", \
            "27.7636, 28.2754, 29.1117, 30.359, 32.0142, 34.3097, 38.3301" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "2.33695, 2.6205, 3.106, 3.99495, 5.31286, 7.57199, 12.6224", \
            "2.33712, 2.6206, 3.1061, 3.99493, 5.31254, 7.57148, 12.6219", \
            "2.33733, 2.62065, 3.10623, 3.99581, 5.31411, 7.57208, 12.6226", \
            "2.33775, 2.62131, 3.10671, 3.99961, 5.31962, 7.57695, 12.6242", \
            "2.34191, 2.62571, 3.11341, 4.01092, 5.33483, 7.59004, 12.6291", \
            "2.47867, 2.73421, 3.21097, 4.07376, 5.37279, 7.61149, 12.6385", \
            "3.51333, 3.78622, 4.2905, 5.08848, 6.12187, 7.985, 12.7315" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00225009, 0.0022493, 0.00224857, 0.00224814, 0.00224817, 0.00224876, 0.00224984", \
            "0.00223895, 0.0022381, 0.0022374, 0.00223697, 0.00223735, 0.00223811, 0.00223808", \
            "0.00222949, 0.00222864, 0.00222787, 0.00222744, 0.00222775, 0.00222854, 0.00222844", \
            "0.00223455, 0.00223369, 0.00223288, 0.00223239, 0.00223261, 0.00223326, 0.00223309", \
            "0.0022862, 0.00228533, 0.0022845, 0.00228388, 0.0022838, 0.00228393, 0.0022833", \
            "0.00242527, 0.00242429, 0.00242325, 0.00242224, 0.00242146, 0.0024209, 0.00241974", \
            "0.00271145, 0.0027102, 0.00270868, 0.00270694, 0.00270526, 0.00270365, 0.00270163" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.0019948, 0.00199591, 0.00199808, 0.00200107, 0.00200344, 0.00200381, 0.00200243", \
            "0.00198348, 0.00198456, 0.00198675, 0.00198978, 0.00199248, 0.00199304, 0.00199063", \
            "0.00197128, 0.00197233, 0.00197444, 0.00197741, 0.00198006, 0.00198072, 0.00197828", \
            "0.00196826, 0.00196925, 0.00197123, 0.00197399, 0.00197642, 0.00197709, 0.00197487", \
            "0.00199437, 0.00199504, 0.00199646, 0.00199845, 0.00200032, 0.00200095, 0.00199911", \
            "0.00209385, 0.00209339, 0.00209325, 0.00209361, 0.00209433, 0.00209476, 0.00209352", \
            "0.00235289, 0.00235059, 0.0023478, 0.00234506, 0.00234295, 0.00234144, 0.00233937" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00205852;
      rise_capacitance : 0.002059;
      fall_capacitance : 0.00205804;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("6.12245, 6.70277, 13.5803, 29.8628");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("9.73236, 9.44162, 12.1807, 19.9085");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.000905518, 0.000893429, 0.000881215, 0.000878175, 0.000901442, 0.000987473, 0.00120188");
        }
        fall_power (passive_power_7) {
          index_1 ("0.25, 1, 2.5, 5, 10, 20, 40");
          values ("0.00111557, 0.00110827, 0.00109699, 0.00108946, 0.00110398, 0.00117703, 0.00137195");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00160058;
      rise_capacitance : 0.00171807;
      fall_capacitance : 0.00148308;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "2.6395, 3.45291, 7.09075, 19.0618", \
            "1.22912, 2.07044, 5.73848, 17.5983", \
            "-2.85514, -2.07464, 1.5025, 12.9253", \
            "-12.0338, -11.2386, -8.2307, 2.24725" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "6.64518, 7.44166, 11.3681, 28.188", \
            "5.2543, 6.04996, 9.97379, 26.6417", \
            "3.01052, 3.57321, 7.23949, 23.305", \
            "-0.0186353, 0.402469, 3.34797, 17.9141" \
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
            "2.16971, 1.89124, 5.91693, 24.0906", \
            "3.29554, 2.89226, 6.57563, 23.6679", \
            "6.89223, 6.09474, 7.56027, 21.0482", \
            "15.2727, 14.4279, 12.9521, 19.1664" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "-0.696627, -1.4779, -2.86126, -1.54171", \
            "-0.156713, -0.712716, -2.34277, -1.79552", \
            "1.26405, 0.816825, -1.22536, -2.86501", \
            "3.88439, 3.58419, 1.26101, -6.69418" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0060397;
      rise_capacitance : 0.00601433;
      fall_capacitance : 0.00606506;
      max_transition : 40;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.25, 2.5, 10, 40");
          index_2 ("0.25, 2.5, 10, 40");
          values ( \
            "0.684634, 1.85225, 5.25531, 21.0054", \
            "-0.680643, 0.478626, 3.87271, 19.0181", \
            "-5.11116, -3.99837, -0.576113, 13.1649", \
            "-16.213, -15.0658, -11.828, 0.194828" \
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
            "2.12174, 1.14254, -2.09516, -9.96375", \
            "3.32492, 2.34606, -0.887469, -8.74009", \
            "7.36718, 6.3167, 3.12588, -4.94095", \
            "17.9369, 16.7667, 13.739, 5.14148" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.25, 2.5, 10, 40");
          values ("7.5976, 9.17631, 16.1716, 34.0703");
        }
      }
    }
  }
}
