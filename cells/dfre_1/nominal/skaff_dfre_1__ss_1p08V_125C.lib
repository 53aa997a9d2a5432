/* skaff_dfre_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=80151eff38882174 code=312d0c207a5e6037 lef=9d0ab0e6a10ff656 models=e96709918b854933 netlist=cb83449e8ad16cf6 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=f69a7dd9c024407d figures=77c768b2832c89dc */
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
  cell (skaff_dfre_1) {
    area : 123.379;
    cell_leakage_power : 2917.75;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 2465.61;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 2392.16;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 2117.04;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 2695.86;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 3160.11;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 2867.41;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 2856.41;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 2929.86;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 2656.02;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 2582.57;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 3370.95;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 2886.25;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 3350.51;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 3057.81;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 3046.81;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 3120.26;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 2927.43;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 3748.46;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 3037.23;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 2699.62;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 2612.65;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 2950.28;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 3695.24;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 2799.56;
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
            "0.299372, 0.427176, 0.49319, 0.591905, 0.748007, 1.00128, 1.42165", \
            "0.334307, 0.462145, 0.528185, 0.626952, 0.783198, 1.03671, 1.45729", \
            "0.370092, 0.497945, 0.563987, 0.662759, 0.819019, 1.07257, 1.49319", \
            "0.437907, 0.565759, 0.631792, 0.730556, 0.886811, 1.14035, 1.56095", \
            "0.543696, 0.671403, 0.737417, 0.836172, 0.992431, 1.246, 1.66667", \
            "0.693114, 0.820509, 0.886495, 0.985237, 1.14149, 1.39506, 1.81574", \
            "0.895489, 1.02195, 1.08784, 1.18654, 1.34283, 1.59641, 2.01709" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0532644, 0.172185, 0.246147, 0.367349, 0.573339, 0.925663, 1.5213", \
            "0.0532655, 0.172183, 0.24615, 0.367344, 0.573334, 0.925668, 1.5213", \
            "0.0532818, 0.172191, 0.246154, 0.367349, 0.573337, 0.925658, 1.5213", \
            "0.0532508, 0.172179, 0.246156, 0.367368, 0.57335, 0.925671, 1.52129", \
            "0.053041, 0.172135, 0.246129, 0.367356, 0.573334, 0.925678, 1.5213", \
            "0.052525, 0.172025, 0.246084, 0.36734, 0.573355, 0.925677, 1.5213", \
            "0.051745, 0.171625, 0.245844, 0.367278, 0.573372, 0.92574, 1.5213" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.261171, 0.405917, 0.478084, 0.583414, 0.74516, 1.00363, 1.43105", \
            "0.296025, 0.440836, 0.513035, 0.618423, 0.780319, 1.03904, 1.46665", \
            "0.331223, 0.476094, 0.548311, 0.653715, 0.815625, 1.07437, 1.50197", \
            "0.396808, 0.541531, 0.613778, 0.719214, 0.881157, 1.13994, 1.56768", \
            "0.500491, 0.644459, 0.71673, 0.822216, 0.984207, 1.24303, 1.67078", \
            "0.649592, 0.792633, 0.864941, 0.97051, 1.13263, 1.39154, 1.81933", \
            "0.854672, 0.998788, 1.07141, 1.17724, 1.33958, 1.59859, 2.02642" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0586769, 0.183152, 0.25522, 0.369635, 0.561927, 0.893579, 1.46015", \
            "0.0587193, 0.183192, 0.255243, 0.369656, 0.561928, 0.893575, 1.46015", \
            "0.0587719, 0.183255, 0.255278, 0.369679, 0.561933, 0.893571, 1.46016", \
            "0.0585754, 0.183304, 0.255319, 0.369691, 0.56194, 0.89358, 1.46015", \
            "0.058345, 0.183283, 0.255307, 0.369666, 0.561922, 0.893579, 1.46016", \
            "0.059356, 0.183378, 0.255452, 0.369851, 0.562065, 0.893688, 1.46018", \
            "0.064824, 0.185268, 0.256974, 0.370986, 0.562736, 0.894023, 1.46034" \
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
            "0.346398, 0.505405, 0.575224, 0.67583, 0.832138, 1.0885, 1.51538", \
            "0.380574, 0.539599, 0.609453, 0.710129, 0.866608, 1.12322, 1.55026", \
            "0.415448, 0.574424, 0.644267, 0.74495, 0.901454, 1.15811, 1.58524", \
            "0.486366, 0.645164, 0.714971, 0.815639, 0.972174, 1.22889, 1.65611", \
            "0.627203, 0.785527, 0.855191, 0.955761, 1.1123, 1.36911, 1.79645", \
            "0.862186, 1.03545, 1.10537, 1.20572, 1.36208, 1.61881, 2.04617", \
            "1.19017, 1.39933, 1.47179, 1.5735, 1.73029, 1.98723, 2.41461" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0724562, 0.195917, 0.266541, 0.37454, 0.560883, 0.889623, 1.45834", \
            "0.0724591, 0.195949, 0.266581, 0.374566, 0.560904, 0.889625, 1.45836", \
            "0.0724514, 0.196, 0.266627, 0.374599, 0.560918, 0.889636, 1.45836", \
            "0.0724785, 0.19611, 0.266675, 0.374591, 0.560882, 0.889612, 1.45835", \
            "0.073426, 0.196839, 0.266897, 0.374503, 0.560708, 0.889538, 1.45834", \
            "0.092659, 0.21151, 0.277664, 0.380462, 0.562721, 0.88987, 1.45838", \
            "0.129624, 0.244065, 0.304077, 0.397499, 0.570729, 0.893276, 1.45981" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0358252, 0.036075, 0.0361667, 0.0362495, 0.0363289, 0.0364256, 0.036494", \
            "0.0354872, 0.0357347, 0.0358255, 0.0359154, 0.0360009, 0.0360739, 0.0361358", \
            "0.0353356, 0.0355825, 0.0356721, 0.0357615, 0.0358469, 0.035922, 0.0359818", \
            "0.0353744, 0.0356189, 0.0357055, 0.0357913, 0.0358736, 0.0359422, 0.0359966", \
            "0.0357879, 0.0360282, 0.0361099, 0.0361931, 0.0362714, 0.0363423, 0.0364074", \
            "0.0368545, 0.0370874, 0.0371631, 0.0372403, 0.0373156, 0.0373854, 0.0374548", \
            "0.0392073, 0.0394298, 0.0395003, 0.0395722, 0.0396405, 0.0397091, 0.0397808" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321649, 0.0326118, 0.0327213, 0.0328024, 0.0328704, 0.0329571, 0.0330235", \
            "0.0318219, 0.0322632, 0.0323715, 0.0324597, 0.0325335, 0.0325975, 0.0326583", \
            "0.0316293, 0.0320652, 0.0321727, 0.0322614, 0.0323364, 0.0324015, 0.0324556", \
            "0.0315154, 0.0319312, 0.0320388, 0.0321291, 0.0322047, 0.0322679, 0.032315", \
            "0.0316609, 0.0320325, 0.0321417, 0.0322384, 0.0323199, 0.0323896, 0.0324552", \
            "0.0324143, 0.0327165, 0.0328243, 0.0329258, 0.0330143, 0.0330901, 0.0331587", \
            "0.0344765, 0.0346819, 0.0347818, 0.034884, 0.0349776, 0.0350589, 0.0351326" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0033574;
      rise_capacitance : 0.00338831;
      fall_capacitance : 0.00332649;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.291937, 0.500747, 0.784564, 1.06938");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.469775, 0.518155, 0.724291, 0.933615");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0138796, 0.0135534, 0.0134033, 0.0133607, 0.0136026, 0.0144334, 0.0164913");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0175685, 0.0172587, 0.0170767, 0.0169616, 0.017098, 0.0177788, 0.0196363");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00326809;
      rise_capacitance : 0.00314227;
      fall_capacitance : 0.0033939;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.267161, 0.463424, 0.786101, 1.17186", \
            "0.0484166, 0.246568, 0.565391, 0.927071", \
            "-0.133678, 0.0634773, 0.3846, 0.736455", \
            "-0.32811, -0.131523, 0.198244, 0.560272" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.387384, 0.592041, 0.967544, 1.53552", \
            "0.198813, 0.402072, 0.774784, 1.28967", \
            "0.106061, 0.300026, 0.662466, 1.15967", \
            "0.0251699, 0.211666, 0.571064, 1.06647" \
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
            "0.0150213, 0.165224, 0.519523, 1.1142", \
            "0.1767, 0.102737, 0.291219, 0.65535", \
            "0.316556, 0.17481, 0.113925, 0.247646", \
            "0.470826, 0.309473, 0.1575, 0.106835" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.111553, -0.282967, -0.414574, -0.484134", \
            "-0.0311737, -0.209432, -0.416033, -0.580239", \
            "0.0214926, -0.153922, -0.41729, -0.652322", \
            "0.0847915, -0.087101, -0.391769, -0.691012" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00419346;
      rise_capacitance : 0.0041854;
      fall_capacitance : 0.00420152;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.41415, 0.633382, 0.898423, 1.22465", \
            "0.225636, 0.443849, 0.704498, 1.02363", \
            "0.133723, 0.346988, 0.595043, 0.899622", \
            "0.0532451, 0.262509, 0.502761, 0.791581" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.209092, 0.39321, 0.603698, 0.818465", \
            "0.0225522, 0.208272, 0.418962, 0.639358", \
            "-0.129068, 0.0547807, 0.264055, 0.489155", \
            "-0.293016, -0.108644, 0.0986359, 0.325611" \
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
            "-0.258995, -0.478517, -0.73618, -1.03695", \
            "-0.138463, -0.352171, -0.596141, -0.885688", \
            "-0.0722514, -0.280893, -0.515361, -0.795093", \
            "0.000565772, -0.206582, -0.434458, -0.707773" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0421412, -0.190441, -0.267691, -0.328699", \
            "0.0943167, -0.0771374, -0.224211, -0.349674", \
            "0.224349, 0.0478396, -0.121036, -0.285196", \
            "0.374902, 0.195077, 0.020894, -0.161349" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00768415;
      rise_capacitance : 0.00777187;
      fall_capacitance : 0.00759643;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0507609, 0.220627, 0.473135, 0.960703", \
            "-0.169036, -0.00525673, 0.215425, 0.546738", \
            "-0.368807, -0.2009, 0.00866327, 0.297944", \
            "-0.585466, -0.413701, -0.205881, 0.0674844" \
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
            "0.0499538, -0.105134, -0.254251, -0.416681", \
            "0.259083, 0.100416, -0.0543537, -0.221583", \
            "0.451793, 0.284388, 0.122097, -0.0480944", \
            "0.655654, 0.487423, 0.316873, 0.140358" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.350914, 0.695708, 1.10023, 1.54038");
        }
      }
    }
  }
}
