/* skaff_dfr_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=210bb4dbb420f7db code=d6875cf41cf869e3 lef=a13dcb38229a3f06 models=e96709918b854933 netlist=e634bed873600d29 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=f773185ce5733cef figures=a268f005b1c08cad */
library (skaff_sg13g2_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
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
    area : 112.493;
    cell_leakage_power : 856.344;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 898.624;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 803.187;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 912.669;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 914.778;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 829.099;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 770.052;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 845.253;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 843.145;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 899.162;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 925.762;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 896.116;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 738.275;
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
            "0.121181, 0.176399, 0.204044, 0.244942, 0.308525, 0.411219, 0.581172", \
            "0.153065, 0.208297, 0.235944, 0.276847, 0.340447, 0.443188, 0.613243", \
            "0.178596, 0.233786, 0.261427, 0.302327, 0.365928, 0.468677, 0.638761", \
            "0.21581, 0.270844, 0.298462, 0.339347, 0.402945, 0.505689, 0.675764", \
            "0.268309, 0.322964, 0.350553, 0.391433, 0.455033, 0.557776, 0.727843", \
            "0.34112, 0.395116, 0.422606, 0.463433, 0.527017, 0.629761, 0.799829", \
            "0.441847, 0.495335, 0.522607, 0.563263, 0.626771, 0.72947, 0.899508" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227415, 0.0737437, 0.104146, 0.153448, 0.237938, 0.382694, 0.628418", \
            "0.0227494, 0.0737491, 0.104149, 0.153453, 0.237944, 0.382695, 0.628423", \
            "0.0226648, 0.0737249, 0.104133, 0.153449, 0.237942, 0.382697, 0.628418", \
            "0.0224441, 0.0736375, 0.104084, 0.153418, 0.237927, 0.38269, 0.628422", \
            "0.0220398, 0.0734637, 0.103997, 0.153393, 0.237928, 0.38269, 0.628414", \
            "0.021663, 0.073055, 0.103708, 0.153236, 0.23787, 0.382681, 0.628409", \
            "0.021745, 0.072533, 0.103147, 0.152808, 0.237597, 0.382528, 0.628335" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106429, 0.166488, 0.195807, 0.238197, 0.302905, 0.406407, 0.577165", \
            "0.137533, 0.197576, 0.22691, 0.269319, 0.334051, 0.437597, 0.608444", \
            "0.162436, 0.222237, 0.251574, 0.293996, 0.358743, 0.462306, 0.633187", \
            "0.199265, 0.258737, 0.288082, 0.330545, 0.395322, 0.498907, 0.6698", \
            "0.251977, 0.311284, 0.340648, 0.383152, 0.447978, 0.551593, 0.722512", \
            "0.325905, 0.386024, 0.41557, 0.458273, 0.52325, 0.626935, 0.797853", \
            "0.428831, 0.491898, 0.521869, 0.565113, 0.630539, 0.734439, 0.905435" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233236, 0.0760742, 0.105454, 0.152105, 0.231648, 0.368876, 0.603326", \
            "0.0232954, 0.0761075, 0.105479, 0.152118, 0.231656, 0.368878, 0.603319", \
            "0.0232252, 0.0760794, 0.105465, 0.152107, 0.231646, 0.368882, 0.603328", \
            "0.0233973, 0.0761105, 0.105516, 0.152156, 0.2317, 0.368901, 0.603326", \
            "0.0243526, 0.0763772, 0.105723, 0.152313, 0.231806, 0.368973, 0.603367", \
            "0.026995, 0.077588, 0.106761, 0.153121, 0.232335, 0.369225, 0.603454", \
            "0.031848, 0.080623, 0.109336, 0.155306, 0.233985, 0.370198, 0.603879" \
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
            "0.140427, 0.206035, 0.2344, 0.274337, 0.336787, 0.439293, 0.609751", \
            "0.171602, 0.237164, 0.265527, 0.305479, 0.36796, 0.470524, 0.641103", \
            "0.203012, 0.268469, 0.296819, 0.336769, 0.399263, 0.501854, 0.67247", \
            "0.260993, 0.327586, 0.355785, 0.395634, 0.458081, 0.560666, 0.731295", \
            "0.344587, 0.419937, 0.448726, 0.488798, 0.551315, 0.653809, 0.824361", \
            "0.459374, 0.546323, 0.575898, 0.616271, 0.678714, 0.781116, 0.951718", \
            "0.619775, 0.718944, 0.749116, 0.78964, 0.85186, 0.953811, 1.12397" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0305296, 0.0810887, 0.107726, 0.151178, 0.228807, 0.366682, 0.602491", \
            "0.0305318, 0.0811773, 0.107811, 0.15123, 0.228821, 0.366682, 0.602487", \
            "0.0306212, 0.081301, 0.107901, 0.151274, 0.228835, 0.366686, 0.602492", \
            "0.0344511, 0.0834587, 0.109134, 0.151749, 0.228976, 0.366707, 0.602502", \
            "0.0449679, 0.0905865, 0.114433, 0.15485, 0.230439, 0.367304, 0.602683", \
            "0.060814, 0.101386, 0.122055, 0.158792, 0.232076, 0.368103, 0.603321", \
            "0.082267, 0.115944, 0.131872, 0.163552, 0.233911, 0.368653, 0.603439" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0500052, 0.0501316, 0.0502459, 0.0503682, 0.0504907, 0.0505624, 0.0506137", \
            "0.0497257, 0.0498507, 0.0499673, 0.0500898, 0.0502028, 0.0502969, 0.0503588", \
            "0.0504018, 0.0505304, 0.0506436, 0.0507638, 0.0508798, 0.0509792, 0.0510794", \
            "0.0521691, 0.0523006, 0.0524085, 0.0525235, 0.0526337, 0.0527292, 0.0528069", \
            "0.0561991, 0.0563306, 0.0564327, 0.0565434, 0.0566499, 0.056744, 0.056831", \
            "0.0649594, 0.06508, 0.0651767, 0.0652794, 0.0653831, 0.0654773, 0.0655603", \
            "0.0834281, 0.0835197, 0.0836107, 0.0837056, 0.0838092, 0.0838901, 0.0839771" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0456789, 0.0461498, 0.0463015, 0.0464266, 0.046534, 0.0465958, 0.0466574", \
            "0.0451654, 0.0456137, 0.0457714, 0.0459018, 0.0460053, 0.0460843, 0.0461441", \
            "0.0455317, 0.0459326, 0.046093, 0.046232, 0.0463461, 0.0464386, 0.0465412", \
            "0.0469476, 0.047257, 0.0474163, 0.0475616, 0.0476828, 0.0477769, 0.0478507", \
            "0.0506862, 0.0508407, 0.0509893, 0.0511382, 0.0512703, 0.0513755, 0.0514656", \
            "0.059373, 0.0592822, 0.0594029, 0.0595416, 0.0596759, 0.0597902, 0.0598959", \
            "0.0782496, 0.0777907, 0.0778585, 0.0779662, 0.0780896, 0.0782039, 0.0783085" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00391078;
      rise_capacitance : 0.00394776;
      fall_capacitance : 0.00387381;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.104415, 0.269872, 0.406321, 0.5604");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.147472, 0.229803, 0.304741, 0.364193");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0205158, 0.0201196, 0.0205578, 0.0219959, 0.025602, 0.0338011, 0.0514812");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0259019, 0.0254874, 0.025896, 0.0273337, 0.0309849, 0.0392634, 0.0570488");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00322929;
      rise_capacitance : 0.00390091;
      fall_capacitance : 0.00255766;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0431587, 0.204566, 0.332278, 0.465909", \
            "-0.085235, 0.0711291, 0.172121, 0.268622", \
            "-0.172529, -0.00641245, 0.0936637, 0.174345", \
            "-0.26503, -0.0932683, 0.0164744, 0.0978172" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0886236, 0.290717, 0.527997, 0.973359", \
            "-0.00243283, 0.190548, 0.378029, 0.594167", \
            "-0.0448819, 0.151447, 0.344178, 0.548577", \
            "-0.0941724, 0.111392, 0.321874, 0.527861" \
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
            "0.0285065, 0.174419, 0.438016, 0.878049", \
            "0.132467, 0.106428, 0.185223, 0.34736", \
            "0.20827, 0.138574, 0.167543, 0.260903", \
            "0.295182, 0.200292, 0.195124, 0.248905" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00809668, -0.0385871, -0.0268168, 0.00537987", \
            "0.0385859, -0.0703435, -0.115469, -0.161703", \
            "0.0755171, -0.0743527, -0.147127, -0.217056", \
            "0.120974, -0.0588185, -0.164811, -0.253708" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00784151;
      rise_capacitance : 0.00789295;
      fall_capacitance : 0.00779007;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.01561, 0.148449, 0.35185, 0.76604", \
            "-0.119056, -0.00272224, 0.119826, 0.324475", \
            "-0.214397, -0.098191, 0.0157601, 0.16621", \
            "-0.316958, -0.200292, -0.0904154, 0.0467496" \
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
            "0.0190667, -0.0682261, -0.130967, -0.195913", \
            "0.143546, 0.0490758, -0.0163276, -0.0835082", \
            "0.233799, 0.133679, 0.0667262, -0.00146607", \
            "0.333708, 0.232212, 0.160221, 0.0903268" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.126955, 0.392826, 0.59497, 0.829178");
        }
      }
    }
  }
}
