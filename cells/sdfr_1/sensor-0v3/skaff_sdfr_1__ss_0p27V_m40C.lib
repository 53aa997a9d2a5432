/* skaff_sdfr_1 at ss_0p27V_m40C: characterized by skaff with ngspice (mos_ss, 0.27 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=da0fe91ececaa635 figures=f3f9a934254b3a90 */
library (skaff_sg13g2_ss_0p27V_m40C) {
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
  nom_voltage : 0.27;
  operating_conditions (ss_0p27V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.27;
  }
  default_operating_conditions : ss_0p27V_m40C;
  default_max_transition : 240000;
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
    index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
  }
  power_lut_template (passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
  }
  lu_table_template (constraint_4x4) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1500, 15000, 60000, 240000");
    index_2 ("1500, 15000, 60000, 240000");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("1500, 15000, 60000, 240000");
  }
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 0.0346433;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 0.0371991;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 0.0307734;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 0.0298562;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 0.0362798;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 0.0277118;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 0.0277096;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 0.0331126;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 0.0331101;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 0.0356175;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 0.0356162;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 0.0346993;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 0.0346986;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 0.0387888;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 0.0368433;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 0.0377593;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 0.0397055;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 0.0332222;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 0.0360757;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 0.0351567;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 0.0323036;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 0.0330085;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 0.0330131;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 0.029136;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 0.0291307;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 0.0316346;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 0.0316384;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 0.0307183;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 0.0307185;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 0.0348075;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 0.0328639;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 0.033782;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 0.0357308;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 0.0399847;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 0.042832;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 0.0419119;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 0.0390649;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 0.0369206;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 0.0369214;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 0.0387419;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 0.0387414;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 0.0328728;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 0.0328725;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 0.0328466;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 0.0328437;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 0.034992;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 0.0360403;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 0.0369635;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 0.0359077;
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
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "288686, 296181, 308780, 329894, 366542, 429961, 541091", \
            "291701, 299132, 311584, 332771, 369064, 432640, 543720", \
            "297626, 305080, 317672, 338711, 375259, 438603, 549486", \
            "307469, 314946, 327509, 348552, 385154, 448487, 559437", \
            "327190, 334676, 347242, 368290, 404897, 468278, 579320", \
            "366855, 374334, 386909, 407962, 444575, 507976, 619065", \
            "446623, 454109, 466681, 487736, 524362, 587754, 698883" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "39398.8, 44665.2, 54796.4, 74729.4, 112396, 178725, 313910", \
            "39405.6, 44662.6, 54794.6, 74734.3, 112392, 178726, 313907", \
            "39401.5, 44665.1, 54796.5, 74733.2, 112387, 178725, 313913", \
            "39414.9, 44654.7, 54798.2, 74733.5, 112395, 178726, 313919", \
            "39415.3, 44662.5, 54792.7, 74733.6, 112393, 178725, 313912", \
            "39424.8, 44685.2, 54805.4, 74746.8, 112399, 178728, 313913", \
            "39457.8, 44672.7, 54798.5, 74757.8, 112410, 178732, 313922" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "235106, 245727, 263190, 291404, 338303, 418921, 553211", \
            "238033, 248586, 265910, 294192, 340769, 421538, 555780", \
            "243849, 254418, 271866, 300006, 346817, 427370, 561442", \
            "253641, 264232, 281645, 309782, 356648, 437187, 571314", \
            "273619, 284210, 301631, 329781, 376642, 457228, 591441", \
            "314323, 324929, 342373, 370541, 417415, 498008, 632253", \
            "396040, 406681, 424166, 452353, 499239, 579820, 714104" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "58191.2, 65400.2, 78892.1, 104699, 154054, 238671, 412185", \
            "58160.7, 65372.9, 78867.6, 104690, 154052, 238671, 412184", \
            "58109.3, 65330.8, 78836.3, 104670, 154042, 238666, 412180", \
            "58079.2, 65303.4, 78815.6, 104654, 154036, 238663, 412184", \
            "58108.6, 65322.6, 78833.5, 104668, 154044, 238667, 412180", \
            "58269.3, 65456.4, 78921.6, 104730, 154063, 238675, 412179", \
            "58611.9, 65758.4, 79152.5, 104844, 154122, 238693, 412175" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "396241, 408481, 429182, 461863, 506721, 580744, 713010", \
            "398818, 411000, 431575, 464306, 508848, 582969, 715197", \
            "404221, 416425, 437116, 469727, 514498, 588445, 720469", \
            "413365, 425589, 446257, 478866, 523696, 597656, 729781", \
            "431910, 444132, 464799, 497409, 542240, 616246, 748486", \
            "469420, 481642, 502313, 534938, 579775, 653781, 786058", \
            "545227, 557450, 578121, 610740, 655585, 729568, 861868" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "69661.1, 77846, 93676.4, 124477, 181431, 261830, 422370", \
            "69661.5, 77846.8, 93669.6, 124474, 181429, 261833, 422363", \
            "69659.5, 77846.8, 93675.2, 124472, 181431, 261825, 422360", \
            "69656.2, 77844.4, 93669.2, 124475, 181429, 261824, 422350", \
            "69656.4, 77835.2, 93670.3, 124472, 181431, 261823, 422335", \
            "69642.5, 77836.1, 93660.4, 124473, 181435, 261844, 422347", \
            "69660, 77841.2, 93674.4, 124489, 181499, 261934, 422420" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00148649, 0.00148799, 0.00149029, 0.00149346, 0.00149722, 0.0015015, 0.00150589", \
            "0.00148456, 0.00148593, 0.0014886, 0.00149156, 0.00149452, 0.00149966, 0.00150403", \
            "0.00148263, 0.00148408, 0.00148618, 0.00148923, 0.00149311, 0.0014966, 0.00150059", \
            "0.00147944, 0.00148097, 0.00148328, 0.00148616, 0.00148979, 0.00149383, 0.00149838", \
            "0.00147483, 0.00147636, 0.00147858, 0.00148154, 0.00148511, 0.00148894, 0.00149322", \
            "0.00146861, 0.00147008, 0.00147227, 0.00147517, 0.00147862, 0.00148242, 0.00148622", \
            "0.00146195, 0.00146339, 0.00146549, 0.00146831, 0.00147163, 0.00147522, 0.0014789" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00133725, 0.00133936, 0.00134243, 0.00134646, 0.0013507, 0.00135441, 0.00135665", \
            "0.00133569, 0.00133763, 0.00134106, 0.00134492, 0.00134839, 0.0013529, 0.00135513", \
            "0.00133411, 0.00133615, 0.00133904, 0.00134298, 0.00134732, 0.00135032, 0.00135218", \
            "0.00133104, 0.00133315, 0.00133626, 0.00134002, 0.00134414, 0.00134768, 0.0013501", \
            "0.00132595, 0.00132806, 0.00133106, 0.00133496, 0.00133902, 0.00134241, 0.00134461", \
            "0.00131811, 0.00132017, 0.00132316, 0.00132701, 0.00133096, 0.00133437, 0.00133616", \
            "0.00130807, 0.00131011, 0.00131302, 0.00131682, 0.0013206, 0.00132384, 0.00132564" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00189015;
      rise_capacitance : 0.00188961;
      fall_capacitance : 0.00189069;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("261458, 260842, 262735, 417551");
        }
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("603070, 597875, 584619, 558576");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000588887, 0.000586946, 0.000584987, 0.000581711, 0.000576985, 0.000570513, 0.000562948");
        }
        fall_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000749631, 0.000748477, 0.000747475, 0.000745, 0.00074102, 0.000734088, 0.000724455");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00142773;
      rise_capacitance : 0.00143411;
      fall_capacitance : 0.00142135;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "276387, 280523, 299883, 401253", \
            "266638, 270735, 290162, 391540", \
            "233893, 237975, 257480, 358461", \
            "98968.2, 103252, 122905, 225741" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "628814, 629353, 643426, 737392", \
            "615034, 614939, 629302, 722937", \
            "572788, 572914, 587021, 680786", \
            "437593, 437527, 451281, 545170" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "24724.3, 21051.1, 33357.2, 150640", \
            "32620.3, 29099.1, 41981, 159530", \
            "59613.2, 56689.3, 66780.3, 181554", \
            "170427, 165077, 154236, 238960" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-199625, -199760, -213886, -305362", \
            "-189167, -189166, -203394, -294927", \
            "-164803, -164564, -178791, -271264", \
            "-110256, -110832, -122128, -208750" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00133013;
      rise_capacitance : 0.001312;
      fall_capacitance : 0.00134826;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "291654, 292122, 308841, 407507", \
            "281689, 281939, 298559, 397477", \
            "249023, 249191, 265929, 365075", \
            "114771, 114622, 132220, 232537" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "618636, 620761, 636707, 732702", \
            "604409, 606872, 622771, 718619", \
            "562197, 564757, 580683, 676576", \
            "427058, 429189, 445070, 540922" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "12001.3, 14607.2, 31565.6, 149598", \
            "20225, 23272.7, 40581.5, 158990", \
            "47509.9, 50061.9, 64667.9, 180953", \
            "155377, 155223, 149578, 237261" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-189870, -192027, -207615, -301714", \
            "-179428, -181547, -197330, -291149", \
            "-154717, -156917, -172454, -267055", \
            "-101226, -103252, -116694, -205352" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00313384;
      rise_capacitance : 0.00311937;
      fall_capacitance : 0.00314831;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "351453, 359998, 389464, 508088", \
            "341452, 350063, 379729, 498407", \
            "309035, 317504, 346730, 465501", \
            "174971, 183599, 212956, 331934" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "675465, 683912, 712851, 827030", \
            "661516, 669617, 698810, 813073", \
            "619184, 627972, 656731, 770989", \
            "483495, 492102, 521148, 635222" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-11748.3, -18901.1, -49505, -162047", \
            "-1909.44, -11685.5, -41521.2, -153517", \
            "22798.8, 14375.9, -17717.4, -130548", \
            "106464, 99131.7, 68842.3, -48186.2" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-245852, -254318, -283311, -397605", \
            "-235207, -243844, -272435, -387222", \
            "-210695, -219113, -247974, -362670", \
            "-155406, -163134, -191995, -306448" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00600598;
      rise_capacitance : 0.00596054;
      fall_capacitance : 0.00605142;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "26591.8, 37373.6, 67869.1, 173512", \
            "16960.9, 27820, 57848.5, 163771", \
            "-14729.9, -3670.06, 26695.2, 131149", \
            "-150109, -140063, -109210, -4485.64" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "89187.5, 77327.8, 51721.2, -55733.4", \
            "97695.6, 86466.4, 61107.2, -46649", \
            "127695, 115826, 90017.2, -16892.1", \
            "246429, 235570, 208577, 103882" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("365574, 370871, 407173, 602328");
        }
      }
    }
  }
}
