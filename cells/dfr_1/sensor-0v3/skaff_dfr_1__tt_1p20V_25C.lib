/* skaff_dfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=ea22da374cc2e3e0 figures=16483b48bca4ea44 */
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
  cell (skaff_dfr_1) {
    area : 61.6896;
    cell_leakage_power : 307.602;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 267.768;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 263.506;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 296.408;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 296.745;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 306.236;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 309.038;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 335.213;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 334.876;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 322.564;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 346.375;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 356.6;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 255.89;
    }
    ff (IQ,IQN) {
      next_state : "D";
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
            "0.189864, 0.318857, 0.400399, 0.532692, 0.753156, 1.12014, 1.73173", \
            "0.223438, 0.352475, 0.434051, 0.566424, 0.787058, 1.15422, 1.76581", \
            "0.251505, 0.380563, 0.462134, 0.594522, 0.815222, 1.18257, 1.79416", \
            "0.293072, 0.422152, 0.503712, 0.636078, 0.856751, 1.22408, 1.83567", \
            "0.349772, 0.478905, 0.560446, 0.692796, 0.913482, 1.28086, 1.89255", \
            "0.421104, 0.550308, 0.631847, 0.764168, 0.984835, 1.35219, 1.96405", \
            "0.498826, 0.628113, 0.709649, 0.841948, 1.06258, 1.42989, 2.04182" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0341374, 0.193913, 0.306204, 0.494478, 0.810401, 1.33907, 2.22059", \
            "0.0341358, 0.193912, 0.306208, 0.494488, 0.810401, 1.33907, 2.2206", \
            "0.0341329, 0.193911, 0.306205, 0.494487, 0.810395, 1.33908, 2.22061", \
            "0.0341399, 0.193917, 0.306212, 0.494488, 0.810404, 1.33907, 2.22061", \
            "0.034181, 0.193929, 0.30622, 0.494491, 0.810396, 1.33908, 2.22061", \
            "0.034285, 0.193962, 0.306242, 0.494514, 0.810406, 1.33909, 2.22062", \
            "0.034594, 0.194068, 0.306307, 0.494541, 0.810412, 1.33909, 2.22064" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.156168, 0.267003, 0.316652, 0.385329, 0.48708, 0.645288, 0.902456", \
            "0.18921, 0.300021, 0.349702, 0.41845, 0.520332, 0.678641, 0.935816", \
            "0.216247, 0.326748, 0.376407, 0.445164, 0.54712, 0.705634, 0.962807", \
            "0.256657, 0.366598, 0.416188, 0.484903, 0.58683, 0.745326, 1.0025", \
            "0.312324, 0.421377, 0.470862, 0.539525, 0.641445, 0.799941, 1.05715", \
            "0.383359, 0.491495, 0.540788, 0.609369, 0.711246, 0.869722, 1.127", \
            "0.461786, 0.571401, 0.620561, 0.68912, 0.791037, 0.949531, 1.20683" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387025, 0.133213, 0.176184, 0.24189, 0.35491, 0.550662, 0.887876", \
            "0.0386903, 0.133208, 0.176169, 0.241872, 0.354881, 0.55064, 0.88786", \
            "0.0384768, 0.133025, 0.176035, 0.241803, 0.354851, 0.550644, 0.887858", \
            "0.0383232, 0.132676, 0.17575, 0.241618, 0.354745, 0.550596, 0.887864", \
            "0.0383154, 0.132118, 0.175346, 0.241379, 0.35465, 0.550575, 0.887878", \
            "0.039594, 0.131401, 0.174732, 0.241021, 0.354481, 0.550524, 0.887893", \
            "0.044962, 0.131941, 0.174907, 0.241107, 0.354692, 0.550662, 0.888023" \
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
            "0.344862, 0.462608, 0.506171, 0.567564, 0.662476, 0.816139, 1.07178", \
            "0.375751, 0.493502, 0.537116, 0.598614, 0.69373, 0.847883, 1.10352", \
            "0.409812, 0.527526, 0.571151, 0.632668, 0.727811, 0.882006, 1.13764", \
            "0.480555, 0.598212, 0.641848, 0.703389, 0.798563, 0.952802, 1.20844", \
            "0.622874, 0.740617, 0.78424, 0.845796, 0.940999, 1.09527, 1.35092", \
            "0.867208, 0.99418, 1.0383, 1.10017, 1.19545, 1.34969, 1.60532", \
            "1.22538, 1.37003, 1.4156, 1.47859, 1.57467, 1.72929, 1.9852" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08177, 0.151129, 0.180941, 0.235197, 0.343922, 0.541863, 0.883386", \
            "0.0817616, 0.15112, 0.180905, 0.235181, 0.343927, 0.541873, 0.883405", \
            "0.0817536, 0.151154, 0.180926, 0.235175, 0.343919, 0.541866, 0.883405", \
            "0.0817545, 0.151373, 0.181077, 0.235241, 0.343931, 0.541882, 0.883396", \
            "0.083516, 0.152257, 0.181525, 0.235449, 0.344002, 0.5419, 0.883417", \
            "0.109794, 0.165211, 0.189292, 0.239244, 0.345769, 0.542562, 0.883581", \
            "0.151615, 0.187649, 0.202787, 0.245998, 0.349426, 0.544712, 0.884974" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0294845, 0.0297655, 0.0298614, 0.0299424, 0.0300244, 0.0301386, 0.0302028", \
            "0.0290924, 0.0293752, 0.0294678, 0.02956, 0.02965, 0.0297089, 0.0297683", \
            "0.0290384, 0.0293224, 0.0294146, 0.0295105, 0.0295995, 0.029674, 0.0297334", \
            "0.0292222, 0.0295036, 0.0295924, 0.0296871, 0.0297662, 0.0298755, 0.0299385", \
            "0.0299093, 0.0301864, 0.0302714, 0.0303592, 0.0304536, 0.0305569, 0.0306259", \
            "0.0316083, 0.0318783, 0.031956, 0.0320361, 0.0321151, 0.0321668, 0.0323258", \
            "0.03536, 0.0356185, 0.0356922, 0.0357669, 0.0358546, 0.0359507, 0.0359405" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264522, 0.026774, 0.0268234, 0.0268424, 0.0268649, 0.0269303, 0.0269521", \
            "0.0260159, 0.0263333, 0.0263796, 0.02641, 0.0264293, 0.0264235, 0.0264417", \
            "0.0258647, 0.026179, 0.026229, 0.0262676, 0.026298, 0.0263291, 0.0263474", \
            "0.0258843, 0.0261867, 0.0262401, 0.0262809, 0.0263151, 0.0263497, 0.0263674", \
            "0.0263364, 0.0266167, 0.0266745, 0.0267199, 0.0267563, 0.0267862, 0.0268148", \
            "0.0277581, 0.0279911, 0.028054, 0.0281052, 0.0281459, 0.0281798, 0.0282308", \
            "0.0312839, 0.031421, 0.0314851, 0.0315406, 0.0315862, 0.0316221, 0.0316364" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00242853;
      rise_capacitance : 0.00245469;
      fall_capacitance : 0.00240237;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.152934, 0.304885, 0.433375, 0.515449");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.351323, 0.439938, 0.657052, 0.924206");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0122347, 0.0118579, 0.011758, 0.0118389, 0.0123498, 0.0137917, 0.0172093");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0154251, 0.0150863, 0.0149996, 0.0150948, 0.0156173, 0.0170451, 0.0204039");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00215867;
      rise_capacitance : 0.00260065;
      fall_capacitance : 0.00171669;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0455812, 0.225561, 0.338591, 0.397511", \
            "-0.0829561, 0.0994717, 0.211527, 0.261289", \
            "-0.15717, 0.0335917, 0.169468, 0.214606", \
            "-0.211621, -0.016935, 0.147771, 0.221705" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.23268, 0.453132, 0.789568, 1.24377", \
            "0.088045, 0.312665, 0.635244, 1.02552", \
            "0.0511453, 0.270927, 0.585574, 0.969618", \
            "0.0627108, 0.285071, 0.593953, 0.986565" \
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
            "0.0265603, 0.182975, 0.474608, 0.961987", \
            "0.139022, 0.112819, 0.24237, 0.501228", \
            "0.208396, 0.123291, 0.174271, 0.366173", \
            "0.262619, 0.152249, 0.151194, 0.296516" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.029452, -0.18441, -0.318601, -0.490233", \
            "0.0044638, -0.169031, -0.316551, -0.511462", \
            "0.00577153, -0.193156, -0.368475, -0.584583", \
            "-0.0152303, -0.230161, -0.451265, -0.690043" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00698999;
      rise_capacitance : 0.00709057;
      fall_capacitance : 0.00688942;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.016003, 0.104091, 0.247436, 0.572508", \
            "-0.172662, -0.0559068, 0.0570085, 0.21331", \
            "-0.267589, -0.15279, -0.0476302, 0.0661846", \
            "-0.343511, -0.230692, -0.13081, -0.0277062" \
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
            "0.0605782, -0.0346796, -0.086715, -0.0997533", \
            "0.199293, 0.101075, 0.0468083, 0.0317232", \
            "0.288079, 0.187653, 0.131509, 0.114502", \
            "0.361097, 0.26207, 0.201021, 0.182895" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.272143, 0.677974, 1.10852, 1.64057");
        }
      }
    }
  }
}
