/* skaff_sdfr_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=a346876e002c014f code=f156e3c0ceaf3dab lef=670fe8763ec3a5cf models=e96709918b854933 netlist=1ca4f4ffb763b369 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=cf6ebd61870a79ed figures=155cf098ecd65a6a */
library (skaff_sg13g2_ss_1p08V_125C) {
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
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
  cell (skaff_sdfr_1) {
    area : 123.379;
    cell_leakage_power : 2884.32;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 2465.61;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 1884.9;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 1811.45;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 2392.16;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 2117.04;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 2043.88;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 2622.7;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 2695.86;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 3160.11;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 3086.95;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 2794.25;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 2867.41;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 2856.41;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 2561.82;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 2635.27;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 2929.86;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 2656;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 3138.8;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 3065.34;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 2582.55;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 3370.94;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 3297.77;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 2813.09;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 2886.25;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 3350.51;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 3277.35;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 2984.65;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 3057.81;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 3046.8;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 2752.21;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 2825.67;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 3120.26;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 2767.94;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 3326.69;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 3253.23;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 2694.48;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 2926.91;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 3000.08;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 3556.94;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 3483.78;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 3430.56;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 3503.72;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 2872.21;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 2799.04;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 2566.61;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 3200.02;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 3273.47;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 2640.07;
    }
    ff (IQ,IQN) {
      next_state : "(SE&SI)|(!SE&D)";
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
            "0.299501, 0.428623, 0.494656, 0.593127, 0.74853, 1.00159, 1.42194", \
            "0.334436, 0.463592, 0.52965, 0.628173, 0.783721, 1.03703, 1.4576", \
            "0.370222, 0.499393, 0.565453, 0.663981, 0.819543, 1.07289, 1.49349", \
            "0.438035, 0.567208, 0.63326, 0.731778, 0.887335, 1.14067, 1.56126", \
            "0.543827, 0.672854, 0.738887, 0.837398, 0.992958, 1.24632, 1.66697", \
            "0.693253, 0.821961, 0.887964, 0.986464, 1.14202, 1.39538, 1.81604", \
            "0.895631, 1.0234, 1.08931, 1.18778, 1.34337, 1.59675, 2.01741" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0535601, 0.173082, 0.246406, 0.366467, 0.57226, 0.924807, 1.52113", \
            "0.0535641, 0.173084, 0.246395, 0.366462, 0.572258, 0.924813, 1.52113", \
            "0.0535736, 0.173078, 0.246412, 0.366469, 0.572256, 0.924808, 1.52113", \
            "0.053552, 0.173085, 0.246406, 0.366487, 0.572271, 0.924817, 1.52112", \
            "0.053337, 0.173017, 0.246386, 0.366478, 0.572258, 0.924822, 1.52114", \
            "0.052873, 0.172924, 0.246355, 0.366465, 0.572264, 0.924819, 1.52113", \
            "0.052066, 0.172498, 0.246131, 0.366425, 0.572302, 0.924872, 1.52111" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.261289, 0.407696, 0.480164, 0.584925, 0.745713, 1.0039, 1.4313", \
            "0.296143, 0.442615, 0.515116, 0.619935, 0.780873, 1.03931, 1.4669", \
            "0.331343, 0.477877, 0.550393, 0.655228, 0.816181, 1.07464, 1.50223", \
            "0.396928, 0.543314, 0.615859, 0.720727, 0.881713, 1.14021, 1.56794", \
            "0.50062, 0.646245, 0.71881, 0.823728, 0.984764, 1.2433, 1.67104", \
            "0.649751, 0.79443, 0.86702, 0.97203, 1.1332, 1.39182, 1.8196", \
            "0.854879, 1.00067, 1.07355, 1.17883, 1.34022, 1.59895, 2.02676" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0590364, 0.184636, 0.255635, 0.368432, 0.560173, 0.892392, 1.45989", \
            "0.0590834, 0.184673, 0.255662, 0.36845, 0.560175, 0.89239, 1.45989", \
            "0.0591393, 0.18473, 0.255701, 0.368475, 0.560169, 0.89238, 1.4599", \
            "0.0589402, 0.184791, 0.255745, 0.36849, 0.56019, 0.892397, 1.45989", \
            "0.05869, 0.18474, 0.255724, 0.368465, 0.560175, 0.892401, 1.4599", \
            "0.059758, 0.184825, 0.255867, 0.368646, 0.560336, 0.892505, 1.45994", \
            "0.06523, 0.186692, 0.257365, 0.369735, 0.561014, 0.892857, 1.46008" \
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
            "0.346751, 0.507432, 0.577593, 0.677118, 0.832765, 1.08907, 1.51596", \
            "0.380915, 0.541617, 0.611812, 0.711408, 0.867225, 1.12378, 1.55083", \
            "0.415784, 0.576432, 0.646621, 0.746226, 0.902069, 1.15868, 1.58581", \
            "0.486668, 0.647147, 0.717295, 0.816895, 0.972777, 1.22944, 1.65667", \
            "0.627509, 0.787488, 0.857481, 0.95699, 1.11289, 1.36965, 1.797", \
            "0.862667, 1.0376, 1.1078, 1.20709, 1.36282, 1.61951, 2.04687", \
            "1.19099, 1.40204, 1.47479, 1.5754, 1.73151, 1.98838, 2.41577" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0729224, 0.198051, 0.26486, 0.37031, 0.556379, 0.887992, 1.4582", \
            "0.0729269, 0.19809, 0.264893, 0.37033, 0.556393, 0.887994, 1.4582", \
            "0.0729152, 0.19815, 0.264951, 0.370375, 0.556405, 0.888011, 1.4582", \
            "0.0729381, 0.198269, 0.26504, 0.370404, 0.556405, 0.887995, 1.45819", \
            "0.073893, 0.198864, 0.265171, 0.370283, 0.556258, 0.887961, 1.4582", \
            "0.093261, 0.213299, 0.275344, 0.375567, 0.557984, 0.888268, 1.45823", \
            "0.130591, 0.244988, 0.2996, 0.389947, 0.564463, 0.891229, 1.45962" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034219, 0.0344728, 0.0345643, 0.0346474, 0.0347259, 0.034823, 0.0348899", \
            "0.0338805, 0.0341322, 0.034223, 0.0343134, 0.034398, 0.0344714, 0.0345425", \
            "0.0337285, 0.0339792, 0.0340689, 0.0341595, 0.034244, 0.0343195, 0.0343799", \
            "0.0337656, 0.0340144, 0.0341011, 0.0341872, 0.0342697, 0.0343387, 0.0343959", \
            "0.0341779, 0.0344225, 0.0345042, 0.034587, 0.0346666, 0.0347357, 0.0347907", \
            "0.0352434, 0.0354803, 0.0355564, 0.0356331, 0.0357079, 0.0357781, 0.0358363", \
            "0.0375947, 0.0378212, 0.0378922, 0.0379641, 0.0380357, 0.0380993, 0.038151" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313961, 0.0318443, 0.0319536, 0.0320351, 0.0321034, 0.0321901, 0.0322564", \
            "0.0310529, 0.0314958, 0.0316042, 0.0316925, 0.0317666, 0.0318304, 0.0318925", \
            "0.0308606, 0.0312977, 0.0314056, 0.0314944, 0.0315697, 0.0316347, 0.031689", \
            "0.0307479, 0.0311651, 0.031273, 0.0313636, 0.0314395, 0.0315029, 0.0315509", \
            "0.0308965, 0.0312696, 0.0313791, 0.031476, 0.0315577, 0.0316275, 0.0316931", \
            "0.0316546, 0.031958, 0.0320663, 0.0321679, 0.0322567, 0.0323322, 0.0324018", \
            "0.0337244, 0.033931, 0.0340315, 0.0341337, 0.0342279, 0.0343087, 0.034376" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00335742;
      rise_capacitance : 0.00338831;
      fall_capacitance : 0.00332653;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.278216, 0.500831, 0.784642, 1.06945");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.469971, 0.518241, 0.724364, 0.933677");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0138828, 0.0135564, 0.0134063, 0.0133633, 0.0136052, 0.014436, 0.0164935");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01756, 0.0172504, 0.0170682, 0.0169533, 0.0170894, 0.01777, 0.0196275");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00244939;
      rise_capacitance : 0.00252318;
      fall_capacitance : 0.0023756;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.258654, 0.459663, 0.782485, 1.1677", \
            "0.0398334, 0.242014, 0.561138, 0.923304", \
            "-0.14287, 0.0600638, 0.380622, 0.731498", \
            "-0.337434, -0.134004, 0.195495, 0.553696" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.393904, 0.593568, 0.967805, 1.53581", \
            "0.204633, 0.402187, 0.774952, 1.28988", \
            "0.11227, 0.300119, 0.662603, 1.1573", \
            "0.032258, 0.211757, 0.568343, 1.06328" \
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
            "0.0218311, 0.169167, 0.522436, 1.11719", \
            "0.18437, 0.110831, 0.298514, 0.661245", \
            "0.324236, 0.179991, 0.122039, 0.255231", \
            "0.480163, 0.314512, 0.163123, 0.116808" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.117504, -0.283748, -0.413766, -0.481354", \
            "-0.0379171, -0.210676, -0.416154, -0.578408", \
            "0.0153002, -0.153998, -0.417402, -0.652458", \
            "0.0800535, -0.0871816, -0.391881, -0.687797" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00331596;
      rise_capacitance : 0.00324012;
      fall_capacitance : 0.0033918;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.266823, 0.462944, 0.785366, 1.17063", \
            "0.0484566, 0.246657, 0.564067, 0.927245", \
            "-0.135186, 0.0635429, 0.384709, 0.736598", \
            "-0.328075, -0.131462, 0.198341, 0.557049" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.386642, 0.591599, 0.966845, 1.53581", \
            "0.197926, 0.401027, 0.774952, 1.28988", \
            "0.106122, 0.29838, 0.662603, 1.1573", \
            "0.0252386, 0.209215, 0.568343, 1.06328" \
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
            "0.0154771, 0.166542, 0.521476, 1.11572", \
            "0.176705, 0.105028, 0.294121, 0.659274", \
            "0.316551, 0.174773, 0.115909, 0.250131", \
            "0.470804, 0.309427, 0.15743, 0.110103" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.11115, -0.282435, -0.413766, -0.482821", \
            "-0.0312102, -0.208355, -0.41469, -0.578408", \
            "0.0214481, -0.152259, -0.417402, -0.652458", \
            "0.0847331, -0.0871816, -0.391881, -0.687797" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00422817;
      rise_capacitance : 0.00421165;
      fall_capacitance : 0.00424468;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.314479, 0.509549, 0.672062, 0.855326", \
            "0.0963634, 0.290763, 0.454231, 0.637533", \
            "-0.0860018, 0.107031, 0.270282, 0.453582", \
            "-0.281278, -0.0882414, 0.0731095, 0.255322" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.441559, 0.621137, 0.745998, 0.864125", \
            "0.25254, 0.432365, 0.556744, 0.674979", \
            "0.15838, 0.336649, 0.460312, 0.578517", \
            "0.0767147, 0.254978, 0.37765, 0.493351" \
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
            "-0.0290011, -0.22139, -0.374397, -0.53855", \
            "0.130715, -0.0621096, -0.219913, -0.39315", \
            "0.267367, 0.0773591, -0.0822945, -0.257257", \
            "0.421668, 0.230614, 0.0720453, -0.104459" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.165613, -0.344793, -0.469458, -0.584013", \
            "-0.0839077, -0.260585, -0.383935, -0.497604", \
            "-0.0292726, -0.206184, -0.329539, -0.443384", \
            "0.033257, -0.143114, -0.263803, -0.379365" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00767674;
      rise_capacitance : 0.00776428;
      fall_capacitance : 0.0075892;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0507864, 0.220077, 0.473299, 0.960917", \
            "-0.16904, -0.00520952, 0.216984, 0.548846", \
            "-0.368808, -0.200866, 0.00873432, 0.298052", \
            "-0.585455, -0.413664, -0.205815, 0.0675808" \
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
            "0.0499704, -0.105207, -0.254372, -0.416826", \
            "0.259105, 0.100385, -0.0544265, -0.221688", \
            "0.451806, 0.284363, 0.124083, -0.0481822", \
            "0.65565, 0.487392, 0.316816, 0.140275" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.334267, 0.695825, 1.10136, 1.54048");
        }
      }
    }
  }
}
