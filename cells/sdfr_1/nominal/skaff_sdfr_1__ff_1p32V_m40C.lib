/* skaff_sdfr_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=a346876e002c014f code=f156e3c0ceaf3dab lef=670fe8763ec3a5cf models=e96709918b854933 netlist=1ca4f4ffb763b369 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=8221082686285b43 figures=e20dd3e0b2853c65 */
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
  cell (skaff_sdfr_1) {
    area : 123.379;
    cell_leakage_power : 901.279;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 990.365;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 847.95;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 845.836;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 988.256;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 825.862;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 825.632;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 921.299;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 921.524;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 937.678;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 937.453;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 935.114;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 935.345;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 1004.41;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 955.319;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 957.432;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 1006.52;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 920.84;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 814.815;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 812.701;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 918.733;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 792.727;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 792.497;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 851.774;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 852;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 868.154;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 867.929;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 865.59;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 865.821;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 934.887;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 885.795;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 887.908;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 936.994;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 943.925;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 1017.5;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 1015.4;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 941.811;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 921.607;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 921.838;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 948.662;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 948.438;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 918.791;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 919.016;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 760.951;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 760.721;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 780.925;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 985.748;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 987.856;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 783.039;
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
            "0.123526, 0.178629, 0.206347, 0.247344, 0.311074, 0.413817, 0.58378", \
            "0.15553, 0.210642, 0.238362, 0.279364, 0.34311, 0.445901, 0.615965", \
            "0.181451, 0.236521, 0.264233, 0.30523, 0.368979, 0.471776, 0.641871", \
            "0.219296, 0.274214, 0.301902, 0.342884, 0.406627, 0.50942, 0.679503", \
            "0.272665, 0.327223, 0.354881, 0.395854, 0.459601, 0.562393, 0.732466", \
            "0.346696, 0.400613, 0.428171, 0.469086, 0.53282, 0.635614, 0.805695", \
            "0.448902, 0.502314, 0.529654, 0.570399, 0.634062, 0.736811, 0.906856" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228821, 0.0738506, 0.104386, 0.153829, 0.238286, 0.382942, 0.628523", \
            "0.0228802, 0.0738472, 0.104388, 0.15383, 0.238284, 0.382936, 0.628527", \
            "0.0227925, 0.07382, 0.104373, 0.153826, 0.238286, 0.382944, 0.628517", \
            "0.0225836, 0.0737287, 0.104311, 0.153789, 0.238268, 0.382938, 0.628529", \
            "0.0222048, 0.0735604, 0.104224, 0.153765, 0.238268, 0.382933, 0.628522", \
            "0.021823, 0.07315, 0.103944, 0.153601, 0.238209, 0.382928, 0.628524", \
            "0.021866, 0.072625, 0.103385, 0.153171, 0.237941, 0.382795, 0.628428" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108781, 0.168809, 0.198216, 0.240752, 0.305634, 0.409197, 0.579961", \
            "0.139939, 0.199948, 0.229369, 0.271924, 0.33683, 0.440441, 0.611296", \
            "0.165174, 0.224957, 0.254382, 0.296951, 0.361872, 0.465498, 0.636389", \
            "0.202503, 0.261977, 0.291416, 0.334026, 0.398979, 0.502626, 0.673528", \
            "0.255823, 0.315131, 0.34459, 0.387243, 0.452249, 0.555932, 0.726859", \
            "0.330474, 0.390526, 0.420174, 0.463031, 0.5282, 0.631954, 0.802883", \
            "0.434201, 0.497005, 0.527075, 0.570484, 0.636131, 0.740121, 0.911138" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0235021, 0.0762321, 0.105765, 0.15257, 0.232085, 0.369168, 0.603451", \
            "0.0234633, 0.0762621, 0.105787, 0.152582, 0.232086, 0.36917, 0.603451", \
            "0.0233804, 0.0762431, 0.105776, 0.152575, 0.232086, 0.369171, 0.603452", \
            "0.0235443, 0.0762878, 0.105843, 0.152633, 0.232132, 0.369194, 0.603449", \
            "0.0244266, 0.0765552, 0.106061, 0.152802, 0.232248, 0.369274, 0.603497", \
            "0.026939, 0.07774, 0.107099, 0.153616, 0.232791, 0.369536, 0.603584", \
            "0.031519, 0.080675, 0.109639, 0.15584, 0.234513, 0.370549, 0.604034" \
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
            "0.141595, 0.207094, 0.235505, 0.275561, 0.338061, 0.440575, 0.611031", \
            "0.172707, 0.238163, 0.266572, 0.306642, 0.369175, 0.471748, 0.642324", \
            "0.20413, 0.269487, 0.29788, 0.337946, 0.400492, 0.503091, 0.673703", \
            "0.262357, 0.328777, 0.357002, 0.39695, 0.459445, 0.562039, 0.73267", \
            "0.346214, 0.421345, 0.450175, 0.490365, 0.552943, 0.655444, 0.826001", \
            "0.461332, 0.547994, 0.577619, 0.618122, 0.680636, 0.783072, 0.953704", \
            "0.622139, 0.720988, 0.75123, 0.791895, 0.854192, 0.956176, 1.12635" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030709, 0.0814437, 0.108369, 0.151913, 0.229356, 0.366908, 0.602589", \
            "0.0307122, 0.0815215, 0.108441, 0.151955, 0.229368, 0.366915, 0.60259", \
            "0.0307865, 0.081613, 0.108485, 0.15196, 0.22936, 0.366914, 0.602586", \
            "0.0345749, 0.0838427, 0.109705, 0.152368, 0.229445, 0.366926, 0.602587", \
            "0.0450477, 0.0912504, 0.115353, 0.155783, 0.231078, 0.367598, 0.602789", \
            "0.060841, 0.102523, 0.123461, 0.160065, 0.232895, 0.368487, 0.603531", \
            "0.082251, 0.118282, 0.134267, 0.165406, 0.234917, 0.36906, 0.603628" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0517985, 0.051913, 0.0520285, 0.052146, 0.0522726, 0.0523495, 0.0524073", \
            "0.0514617, 0.0515747, 0.0516918, 0.0518149, 0.0519266, 0.0520325, 0.0521049", \
            "0.0520701, 0.0521893, 0.0523011, 0.0524216, 0.0525389, 0.0526422, 0.0527529", \
            "0.0537623, 0.0538853, 0.0539922, 0.0541074, 0.0542176, 0.054317, 0.0544025", \
            "0.057714, 0.0578379, 0.0579395, 0.0580483, 0.0581572, 0.0582526, 0.0583395", \
            "0.0663888, 0.066502, 0.0665982, 0.0667008, 0.0668045, 0.0669012, 0.0669802", \
            "0.0847473, 0.084833, 0.0849224, 0.0850183, 0.0851182, 0.0852176, 0.0853124" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468766, 0.0473385, 0.047494, 0.0476155, 0.0477268, 0.0477898, 0.0478443", \
            "0.0463602, 0.0468008, 0.0469612, 0.047093, 0.0471944, 0.0472803, 0.0473296", \
            "0.0467154, 0.047112, 0.0472728, 0.0474136, 0.0475276, 0.0476207, 0.0477205", \
            "0.0481106, 0.0484182, 0.0485777, 0.0487242, 0.0488466, 0.0489438, 0.0490254", \
            "0.0518057, 0.0519633, 0.0521128, 0.0522625, 0.052393, 0.0525013, 0.0525984", \
            "0.0604091, 0.0603306, 0.0604526, 0.0605927, 0.0607274, 0.0608443, 0.0609468", \
            "0.0791386, 0.0787075, 0.0787784, 0.0788892, 0.0790133, 0.0791335, 0.0792364" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00390046;
      rise_capacitance : 0.00393781;
      fall_capacitance : 0.00386311;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.107846, 0.272698, 0.410029, 0.565254");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.183338, 0.244202, 0.320191, 0.383131");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0208246, 0.0204371, 0.0208724, 0.0223004, 0.0258809, 0.0340307, 0.0516249");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0269798, 0.0265798, 0.026984, 0.0284075, 0.032031, 0.0402604, 0.0579634");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00301222;
      rise_capacitance : 0.00311216;
      fall_capacitance : 0.00291228;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0945058, 0.271016, 0.429084, 0.592532", \
            "-0.0368791, 0.137946, 0.268852, 0.392868", \
            "-0.127829, 0.0559732, 0.186985, 0.291562", \
            "-0.225257, -0.0362955, 0.106993, 0.211475" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14588, 0.349944, 0.613823, 1.06154", \
            "0.0461753, 0.243226, 0.463831, 0.718019", \
            "0.002897, 0.196408, 0.421946, 0.665255", \
            "-0.0466032, 0.148724, 0.394114, 0.637776" \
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
            "0.0102026, 0.155509, 0.434906, 0.901518", \
            "0.109331, 0.0623226, 0.144108, 0.3167", \
            "0.184443, 0.0930843, 0.117081, 0.216905", \
            "0.270763, 0.157124, 0.145059, 0.204034" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0421516, -0.117547, -0.123526, -0.104186", \
            "0.00153681, -0.131614, -0.199843, -0.259924", \
            "0.036218, -0.122495, -0.225378, -0.311982", \
            "0.078626, -0.0958611, -0.236307, -0.343682" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00366218;
      rise_capacitance : 0.00353576;
      fall_capacitance : 0.00378861;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0976431, 0.272611, 0.430488, 0.593741", \
            "-0.0339339, 0.13953, 0.269947, 0.394469", \
            "-0.124741, 0.0572051, 0.188521, 0.293604", \
            "-0.221886, -0.0344075, 0.106993, 0.214173" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.143527, 0.349944, 0.613823, 1.06154", \
            "0.0438191, 0.243226, 0.464926, 0.718019", \
            "-0.000191021, 0.196408, 0.423481, 0.665255", \
            "-0.0482886, 0.148724, 0.394114, 0.637776" \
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
            "0.00784961, 0.154712, 0.434204, 0.901518", \
            "0.106975, 0.0599479, 0.141918, 0.315099", \
            "0.181355, 0.0918524, 0.115545, 0.216905", \
            "0.269078, 0.155236, 0.142867, 0.204034" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0399947, -0.117148, -0.123526, -0.105394", \
            "0.00330393, -0.131614, -0.199843, -0.259924", \
            "0.0382766, -0.122495, -0.225378, -0.314024", \
            "0.0819968, -0.0958611, -0.236307, -0.343682" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00471341;
      rise_capacitance : 0.00469322;
      fall_capacitance : 0.00473361;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.119408, 0.22956, 0.306861, 0.39671", \
            "-0.0121395, 0.097576, 0.174649, 0.264729", \
            "-0.103125, 0.00669802, 0.0825585, 0.173124", \
            "-0.199976, -0.091046, -0.0157451, 0.0738711" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.168037, 0.258659, 0.303348, 0.339897", \
            "0.0679697, 0.158527, 0.202034, 0.237499", \
            "0.0245132, 0.11264, 0.156272, 0.191502", \
            "-0.0246928, 0.063766, 0.106993, 0.141324" \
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
            "-0.0139156, -0.120736, -0.190257, -0.267371", \
            "0.0851802, -0.0223762, -0.0957811, -0.179837", \
            "0.159739, 0.0524322, -0.0211309, -0.105737", \
            "0.245482, 0.140133, 0.0661555, -0.0172108" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.064309, -0.155017, -0.197281, -0.22869", \
            "-0.0202576, -0.108658, -0.15055, -0.18304", \
            "0.0146018, -0.0732196, -0.116344, -0.148619", \
            "0.058401, -0.0297828, -0.0719253, -0.10355" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00843064;
      rise_capacitance : 0.00847742;
      fall_capacitance : 0.00838386;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0192099, 0.149038, 0.353923, 0.767805", \
            "-0.118755, -0.00532904, 0.118784, 0.328798", \
            "-0.218411, -0.101707, 0.0134525, 0.162914", \
            "-0.326382, -0.206211, -0.0946484, 0.0441919" \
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
            "0.0151047, -0.0701107, -0.131955, -0.197262", \
            "0.148207, 0.0512405, -0.0147226, -0.0821312", \
            "0.243116, 0.138664, 0.0694747, 0.000449226", \
            "0.346607, 0.240194, 0.164785, 0.0961097" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.130591, 0.394205, 0.596615, 0.831017");
        }
      }
    }
  }
}
