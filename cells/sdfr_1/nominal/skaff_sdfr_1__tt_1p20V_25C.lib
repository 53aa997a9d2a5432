/* skaff_sdfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=a346876e002c014f code=f156e3c0ceaf3dab lef=670fe8763ec3a5cf models=e96709918b854933 netlist=1ca4f4ffb763b369 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=5c2f444bbf716a55 figures=6cdef838d6712ff5 */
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
  cell (skaff_sdfr_1) {
    area : 123.379;
    cell_leakage_power : 491.937;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 450.055;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 410.047;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 409.23;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 449.238;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 425.364;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 425.243;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 455.117;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 455.238;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 498.762;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 498.64;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 497.671;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 497.793;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 492.761;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 481.658;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 482.475;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 493.578;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 456.044;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 547.944;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 547.127;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 455.227;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 563.262;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 563.14;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 461.106;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 461.227;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 504.751;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 504.63;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 503.66;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 503.782;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 498.75;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 487.647;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 488.464;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 499.568;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 495.304;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 550.56;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 549.743;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 494.486;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 510.499;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 510.621;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 555.744;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 555.622;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 536.281;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 536.402;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 454.62;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 454.498;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 438.485;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 530.402;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 531.219;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 439.303;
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
            "0.185015, 0.266672, 0.308558, 0.371388, 0.470624, 0.632229, 0.9004", \
            "0.219466, 0.301143, 0.343038, 0.40589, 0.505176, 0.666909, 0.935367", \
            "0.252463, 0.334145, 0.376037, 0.438884, 0.53817, 0.699899, 0.968341", \
            "0.30541, 0.387036, 0.428917, 0.491758, 0.591042, 0.752781, 1.02127", \
            "0.381117, 0.462592, 0.504456, 0.567281, 0.666561, 0.828299, 1.09678", \
            "0.484902, 0.565912, 0.607732, 0.670553, 0.76985, 0.931588, 1.20006", \
            "0.62417, 0.70434, 0.746005, 0.808747, 0.90804, 1.06978, 1.33826" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0331553, 0.110133, 0.157656, 0.235486, 0.368849, 0.596748, 0.982038", \
            "0.0331654, 0.110137, 0.157662, 0.235483, 0.36885, 0.596744, 0.982022", \
            "0.033148, 0.11014, 0.15766, 0.235489, 0.36886, 0.596738, 0.98204", \
            "0.0330362, 0.110105, 0.157655, 0.235492, 0.368859, 0.596738, 0.982039", \
            "0.0328066, 0.110055, 0.157626, 0.235477, 0.368856, 0.596735, 0.982039", \
            "0.032368, 0.109846, 0.157537, 0.235467, 0.368884, 0.59675, 0.982036", \
            "0.032037, 0.109307, 0.157144, 0.235232, 0.368822, 0.596772, 0.982042" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164162, 0.255731, 0.300339, 0.364322, 0.461616, 0.616681, 0.872352", \
            "0.198133, 0.289746, 0.334374, 0.398386, 0.495732, 0.650916, 0.906843", \
            "0.229993, 0.321538, 0.366178, 0.430204, 0.527561, 0.682755, 0.938708", \
            "0.281643, 0.372797, 0.417447, 0.481499, 0.578884, 0.73411, 0.990104", \
            "0.356818, 0.447375, 0.492036, 0.556143, 0.653598, 0.808862, 1.06488", \
            "0.461565, 0.55213, 0.596868, 0.661078, 0.758632, 0.913959, 1.17001", \
            "0.603562, 0.696568, 0.741782, 0.806445, 0.904332, 1.0598, 1.31586" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0363317, 0.114381, 0.157513, 0.225415, 0.340526, 0.539912, 0.881335", \
            "0.0363582, 0.114426, 0.157535, 0.225434, 0.340525, 0.539902, 0.881321", \
            "0.0362649, 0.114451, 0.157556, 0.225435, 0.34053, 0.539914, 0.881336", \
            "0.0361157, 0.114408, 0.157534, 0.225422, 0.340522, 0.539913, 0.881339", \
            "0.0363759, 0.11442, 0.157587, 0.2255, 0.340602, 0.539965, 0.881355", \
            "0.038439, 0.115003, 0.158078, 0.225858, 0.340821, 0.540101, 0.881429", \
            "0.043881, 0.117657, 0.16037, 0.227693, 0.342024, 0.540697, 0.881617" \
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
            "0.220784, 0.321651, 0.364526, 0.424719, 0.518314, 0.6718, 0.927035", \
            "0.253594, 0.354437, 0.397323, 0.457546, 0.551198, 0.704816, 0.960324", \
            "0.287069, 0.38784, 0.430709, 0.490934, 0.584607, 0.738255, 0.993807", \
            "0.354324, 0.454848, 0.497673, 0.557875, 0.65157, 0.805268, 1.06089", \
            "0.473223, 0.578587, 0.62122, 0.681251, 0.774871, 0.928559, 1.1842", \
            "0.640853, 0.764117, 0.808115, 0.86882, 0.962704, 1.11654, 1.37208", \
            "0.868218, 1.01556, 1.06102, 1.1224, 1.2163, 1.36981, 1.62544" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0465066, 0.123148, 0.162747, 0.225484, 0.336919, 0.536505, 0.879986", \
            "0.0464992, 0.123193, 0.162802, 0.22551, 0.336919, 0.536506, 0.879984", \
            "0.0465005, 0.123268, 0.16286, 0.225543, 0.336938, 0.536508, 0.879985", \
            "0.046711, 0.123437, 0.162878, 0.225484, 0.336877, 0.536492, 0.879978", \
            "0.05519, 0.129286, 0.166584, 0.227115, 0.337263, 0.536557, 0.879979", \
            "0.074558, 0.144442, 0.178179, 0.234059, 0.340734, 0.538125, 0.880651", \
            "0.105106, 0.169145, 0.196143, 0.243529, 0.344291, 0.539472, 0.881708" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.042167, 0.0424371, 0.0425508, 0.0426646, 0.0427675, 0.0428268, 0.0429612", \
            "0.041656, 0.0419324, 0.0420437, 0.0421571, 0.0422634, 0.0423491, 0.042433", \
            "0.0416481, 0.041924, 0.0420329, 0.0421438, 0.0422429, 0.0423298, 0.0423945", \
            "0.0420576, 0.0423329, 0.0424376, 0.0425449, 0.0426435, 0.042734, 0.0428299", \
            "0.0432256, 0.0434973, 0.0435969, 0.0436972, 0.0437951, 0.0438808, 0.0439779", \
            "0.0459053, 0.046169, 0.046262, 0.0463568, 0.0464487, 0.0465344, 0.0466123", \
            "0.051743, 0.0519926, 0.05208, 0.0521692, 0.0522551, 0.0523407, 0.0524139" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384481, 0.0389774, 0.0391132, 0.0392207, 0.0393065, 0.0393457, 0.0394654", \
            "0.037887, 0.0384152, 0.0385493, 0.0386572, 0.0387462, 0.0388154, 0.0388909", \
            "0.0377382, 0.0382501, 0.0383846, 0.0384948, 0.0385791, 0.0386491, 0.0387007", \
            "0.0378769, 0.0383443, 0.0384823, 0.0386001, 0.0386948, 0.0387742, 0.0388482", \
            "0.0387165, 0.0391072, 0.0392462, 0.0393714, 0.0394776, 0.0395638, 0.0396406", \
            "0.0410853, 0.0413598, 0.041492, 0.0416213, 0.0417353, 0.0418304, 0.0419139", \
            "0.0467316, 0.0468471, 0.0469615, 0.0470864, 0.0472051, 0.0473084, 0.047394" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00359671;
      rise_capacitance : 0.00363451;
      fall_capacitance : 0.0035589;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.168689, 0.372213, 0.563156, 0.762352");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.287014, 0.360948, 0.493631, 0.620519");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0170877, 0.0165924, 0.0165176, 0.0167565, 0.0176755, 0.0200329, 0.025454");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0219642, 0.0214809, 0.0213558, 0.0215264, 0.0223661, 0.0246456, 0.0300046");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00269067;
      rise_capacitance : 0.00278857;
      fall_capacitance : 0.00259278;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.154397, 0.35557, 0.594739, 0.853923", \
            "-0.020009, 0.183133, 0.404929, 0.63206", \
            "-0.147006, 0.0603403, 0.288492, 0.500613", \
            "-0.278924, -0.0707024, 0.168757, 0.387791" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.232803, 0.442068, 0.774637, 1.26566", \
            "0.0918946, 0.299537, 0.607466, 0.971347", \
            "0.031603, 0.23246, 0.533569, 0.88442", \
            "-0.0283857, 0.169503, 0.482166, 0.836928" \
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
            "0.0135764, 0.173686, 0.496537, 1.0359", \
            "0.14222, 0.0684515, 0.170374, 0.40329", \
            "0.241854, 0.111779, 0.0834693, 0.165999", \
            "0.354668, 0.201529, 0.115269, 0.114534" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.068264, -0.200165, -0.255548, -0.269441", \
            "-0.00796688, -0.175623, -0.305525, -0.401205", \
            "0.0336818, -0.1464, -0.328469, -0.473679", \
            "0.0847082, -0.0987285, -0.32791, -0.511895" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00343161;
      rise_capacitance : 0.0033437;
      fall_capacitance : 0.00351951;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.158975, 0.357524, 0.597117, 0.856521", \
            "-0.0148556, 0.18501, 0.407414, 0.635558", \
            "-0.142079, 0.0617746, 0.29023, 0.502857", \
            "-0.27504, -0.0685577, 0.171206, 0.390746" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.228797, 0.44158, 0.774637, 1.26566", \
            "0.0882135, 0.299537, 0.607466, 0.971347", \
            "0.0279077, 0.231025, 0.533569, 0.88442", \
            "-0.03227, 0.169503, 0.482166, 0.839883" \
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
            "0.00985641, 0.172709, 0.495745, 1.03461", \
            "0.137802, 0.0646965, 0.167889, 0.401542", \
            "0.238159, 0.10891, 0.079993, 0.163755", \
            "0.348842, 0.199384, 0.110372, 0.111579" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0642578, -0.199187, -0.256341, -0.270739", \
            "-0.00428584, -0.174684, -0.305525, -0.402954", \
            "0.0373772, -0.1464, -0.328469, -0.473679", \
            "0.0885925, -0.0987285, -0.32791, -0.511895" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00444339;
      rise_capacitance : 0.00442579;
      fall_capacitance : 0.00446099;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.18988, 0.339931, 0.449711, 0.573372", \
            "0.0160652, 0.166235, 0.275704, 0.399456", \
            "-0.111285, 0.037391, 0.147703, 0.271675", \
            "-0.243965, -0.0964388, 0.0145014, 0.136628" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.265425, 0.398575, 0.476656, 0.548693", \
            "0.124288, 0.257294, 0.335346, 0.404703", \
            "0.0636296, 0.195167, 0.271111, 0.341254", \
            "0.00268884, 0.135188, 0.210382, 0.278461" \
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
            "-0.0199037, -0.167422, -0.268228, -0.377245", \
            "0.107618, -0.0404431, -0.145235, -0.263042", \
            "0.206132, 0.0601433, -0.046891, -0.16394", \
            "0.317767, 0.171503, 0.0662992, -0.0509377" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.100886, -0.234373, -0.311023, -0.378544", \
            "-0.0396238, -0.171868, -0.247125, -0.31376", \
            "0.00288707, -0.129188, -0.203323, -0.271675", \
            "0.0536337, -0.0751369, -0.151618, -0.216409" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00803712;
      rise_capacitance : 0.00813281;
      fall_capacitance : 0.00794144;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0287745, 0.182572, 0.412464, 0.898084", \
            "-0.150318, -0.00837173, 0.161388, 0.422192", \
            "-0.291126, -0.144769, 0.0138664, 0.222297", \
            "-0.440123, -0.289461, -0.134857, 0.0598023" \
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
            "0.0278842, -0.0946069, -0.192148, -0.295418", \
            "0.20038, 0.0693903, -0.0334053, -0.140618", \
            "0.334238, 0.196404, 0.0869456, -0.0225377", \
            "0.475082, 0.336645, 0.220555, 0.105669" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.207463, 0.53227, 0.817793, 1.13023");
        }
      }
    }
  }
}
