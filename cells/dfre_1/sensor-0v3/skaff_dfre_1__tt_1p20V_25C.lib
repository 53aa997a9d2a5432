/* skaff_dfre_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
library (skaff_sg13g2_tt_1p20V_25C) {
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
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 328.931;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 290.378;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 290.041;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 279.301;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 283.627;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 312.604;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 312.204;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 319.019;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 319.355;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 328.847;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 328.51;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 324.834;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 322.094;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 351.072;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 350.672;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 357.487;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 357.823;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 338.82;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 386.167;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 364.078;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 340.267;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 322.396;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 346.206;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 396.391;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 272.146;
    }
    ff (IQ,IQN) {
      next_state : "(DE&D)|(!DE&IQ)";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.191216, 0.319544, 0.401247, 0.534519, 0.754848, 1.12229, 1.73372", \
            "0.225123, 0.353755, 0.435478, 0.568169, 0.787749, 1.15407, 1.76722", \
            "0.253442, 0.382524, 0.464407, 0.597689, 0.817458, 1.18403, 1.80208", \
            "0.294802, 0.423804, 0.505437, 0.638699, 0.859828, 1.22772, 1.83464", \
            "0.351783, 0.480856, 0.562408, 0.6955, 0.917089, 1.28617, 1.8963", \
            "0.422885, 0.551537, 0.63265, 0.765561, 0.987031, 1.35374, 1.96248", \
            "0.502968, 0.62716, 0.707652, 0.841054, 1.06072, 1.42651, 2.03764" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034988, 0.19463, 0.30732, 0.49544, 0.81145, 1.33964, 2.2211", \
            "0.03529, 0.1947, 0.30727, 0.49543, 0.81151, 1.33977, 2.2212", \
            "0.03518, 0.19473, 0.30742, 0.49554, 0.81148, 1.33941, 2.2217", \
            "0.03597, 0.19486, 0.30758, 0.49557, 0.8115, 1.33947, 2.2216", \
            "0.0395, 0.19518, 0.30758, 0.49576, 0.81145, 1.34005, 2.2219", \
            "0.04619, 0.1952, 0.30789, 0.49567, 0.8118, 1.34, 2.2218", \
            "0.06886, 0.19542, 0.31043, 0.4974, 0.8122, 1.3405, 2.2215" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.159072, 0.267086, 0.318652, 0.388716, 0.49175, 0.650775, 0.908616", \
            "0.19206, 0.300244, 0.35153, 0.420953, 0.522768, 0.680993, 0.939234", \
            "0.219244, 0.327638, 0.379204, 0.449427, 0.551612, 0.707737, 0.964878", \
            "0.259386, 0.36709, 0.418485, 0.488479, 0.591674, 0.751999, 1.00134", \
            "0.314443, 0.421148, 0.472473, 0.542677, 0.645872, 0.805696, 1.06264", \
            "0.383665, 0.489699, 0.540894, 0.610898, 0.714293, 0.874218, 1.13066", \
            "0.459408, 0.566142, 0.617337, 0.687641, 0.790836, 0.949261, 1.2061" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03974, 0.13413, 0.17883, 0.24639, 0.3582, 0.5532, 0.8906", \
            "0.03971, 0.13407, 0.17899, 0.24651, 0.3585, 0.5536, 0.8902", \
            "0.0397, 0.13407, 0.1788, 0.24638, 0.3589, 0.5537, 0.8908", \
            "0.03937, 0.13397, 0.17889, 0.2469, 0.3587, 0.5533, 0.8907", \
            "0.04198, 0.13371, 0.1785, 0.2462, 0.3591, 0.5541, 0.8901", \
            "0.0476, 0.1337, 0.1792, 0.2464, 0.3609, 0.5537, 0.8916", \
            "0.0606, 0.1343, 0.1807, 0.2495, 0.3624, 0.5578, 0.8901" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.341402, 0.454316, 0.500753, 0.563726, 0.659037, 0.813054, 1.06722", \
            "0.372517, 0.486711, 0.531849, 0.594421, 0.689832, 0.842349, 1.09931", \
            "0.406542, 0.520837, 0.566174, 0.628947, 0.724557, 0.876674, 1.12774", \
            "0.477363, 0.591757, 0.637094, 0.700167, 0.795677, 0.949195, 1.20426", \
            "0.619773, 0.734568, 0.779905, 0.843278, 0.939188, 1.09291, 1.34597", \
            "0.861325, 0.987519, 1.03346, 1.09693, 1.19224, 1.34836, 1.59372", \
            "1.21303, 1.35942, 1.40766, 1.47223, 1.56684, 1.71286, 1.96522" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08012, 0.1559, 0.1912, 0.2467, 0.3508, 0.545, 0.8856", \
            "0.0802, 0.1559, 0.1912, 0.2464, 0.3502, 0.5448, 0.8858", \
            "0.0804, 0.1559, 0.1911, 0.2466, 0.3505, 0.5451, 0.8859", \
            "0.0806, 0.1563, 0.1917, 0.2469, 0.3517, 0.5456, 0.8859", \
            "0.0829, 0.1576, 0.1924, 0.2476, 0.3526, 0.5457, 0.8855", \
            "0.1088, 0.1733, 0.2033, 0.2546, 0.3572, 0.5478, 0.886", \
            "0.1522, 0.2013, 0.2255, 0.2683, 0.3637, 0.555, 0.889" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325476, 0.0328632, 0.0329619, 0.0329379, 0.033234, 0.0331553, 0.0332598", \
            "0.0321972, 0.0324193, 0.0325278, 0.03267, 0.0329159, 0.0329261, 0.0330929", \
            "0.0321666, 0.0324668, 0.0326205, 0.0327359, 0.0322007, 0.0319924, 0.0328505", \
            "0.0323442, 0.032535, 0.0327322, 0.0329882, 0.0326182, 0.0328971, 0.03196", \
            "0.0330832, 0.0333933, 0.0335751, 0.0338454, 0.0338252, 0.0345685, 0.0327002", \
            "0.0348078, 0.0349929, 0.0349806, 0.0352482, 0.0353487, 0.0348393, 0.0352401", \
            "0.0383116, 0.0386411, 0.038645, 0.0387894, 0.0388675, 0.0390648, 0.0385945" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277693, 0.0282156, 0.0283018, 0.0281987, 0.0282346, 0.0279413, 0.0284773", \
            "0.0274144, 0.027703, 0.0277447, 0.0278641, 0.0276323, 0.0277207, 0.0281888", \
            "0.0273242, 0.0276639, 0.0277544, 0.0276653, 0.0271563, 0.0266234, 0.0277275", \
            "0.0273919, 0.0276782, 0.0278629, 0.0278432, 0.0277813, 0.0274882, 0.0268856", \
            "0.0278633, 0.0281454, 0.0282854, 0.0283406, 0.0287241, 0.0278602, 0.0282083", \
            "0.0292872, 0.0296292, 0.0299047, 0.0294147, 0.0298143, 0.0292106, 0.0296876", \
            "0.0324768, 0.0330253, 0.0330591, 0.032977, 0.0330847, 0.0329644, 0.033284" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00329252;
      rise_capacitance : 0.00329721;
      fall_capacitance : 0.00328783;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.172567, 0.301322, 0.428296, 0.506857");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.370819, 0.446772, 0.654799, 0.916508");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0116651, 0.0113265, 0.0112624, 0.011363, 0.0118712, 0.0132745, 0.0169537");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0155103, 0.0151681, 0.015099, 0.0152177, 0.0157897, 0.0171043, 0.0204107");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00445299;
      rise_capacitance : 0.0037843;
      fall_capacitance : 0.00512169;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.165753, 0.344586, 0.520975, 0.645681", \
            "0.0281491, 0.214309, 0.38541, 0.476777", \
            "-0.0454029, 0.141147, 0.335836, 0.412429", \
            "-0.103155, 0.0852132, 0.304756, 0.408063" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.297197, 0.515937, 0.864312, 1.33356", \
            "0.151152, 0.372819, 0.717102, 1.12654", \
            "0.110865, 0.32929, 0.666214, 1.09468", \
            "0.117447, 0.339415, 0.67195, 1.10424" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00916856, 0.173402, 0.497789, 1.02439", \
            "0.0787296, 0.0788357, 0.252831, 0.4986", \
            "0.13933, 0.0645698, 0.180463, 0.459741", \
            "0.186928, 0.0826561, 0.138542, 0.324246" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0813308, -0.275544, -0.448868, -0.649184", \
            "-0.0419696, -0.241501, -0.438596, -0.669789", \
            "-0.0410434, -0.249691, -0.47628, -0.731425", \
            "-0.0629946, -0.275465, -0.546381, -0.824805" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00388952;
      rise_capacitance : 0.00379416;
      fall_capacitance : 0.00398488;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.308215, 0.48553, 0.643359, 0.804513", \
            "0.162208, 0.340321, 0.495651, 0.650635", \
            "0.122502, 0.294143, 0.442841, 0.600507", \
            "0.130013, 0.299446, 0.44174, 0.59114" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.227828, 0.412196, 0.611605, 0.832542", \
            "0.107387, 0.292569, 0.496618, 0.731671", \
            "0.0410434, 0.224881, 0.428127, 0.661356", \
            "-0.00542004, 0.177941, 0.382761, 0.617638" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.156442, -0.335285, -0.487237, -0.636338", \
            "-0.0820491, -0.252113, -0.394113, -0.538659", \
            "-0.074292, -0.240387, -0.374625, -0.512", \
            "-0.0923151, -0.25628, -0.386566, -0.518873" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0768303, -0.217593, -0.337068, -0.466995", \
            "-0.0212388, -0.193749, -0.350597, -0.535712", \
            "0.0329346, -0.142181, -0.310422, -0.493561", \
            "0.0794195, -0.099602, -0.268607, -0.45865" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00827401;
      rise_capacitance : 0.00797525;
      fall_capacitance : 0.00857276;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00541906, 0.107771, 0.256361, 0.666703", \
            "-0.170406, -0.0523068, 0.0624212, 0.298498", \
            "-0.269831, -0.149338, -0.0426944, 0.0860565", \
            "-0.348889, -0.23134, -0.127126, -0.0183143" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0598899, -0.0398027, -0.0909773, -0.103783", \
            "0.203114, 0.0993956, 0.0439523, 0.0300659", \
            "0.294767, 0.189654, 0.129636, 0.113086", \
            "0.368436, 0.268112, 0.203229, 0.18212" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.310443, 0.672424, 1.10039, 1.62888");
        }
      }
    }
  }
}
