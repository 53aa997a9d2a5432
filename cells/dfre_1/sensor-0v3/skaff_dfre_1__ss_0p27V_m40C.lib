/* skaff_dfre_1 at ss_0p27V_m40C: characterized by skaff with ngspice (mos_ss, 0.27 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=4c755bf164ee3099 figures=6af219ee59001339 */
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
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 0.0357629;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 0.0371971;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 0.0362737;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 0.0277092;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 0.0331097;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 0.035615;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 0.0346947;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 0.0387851;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 0.0397028;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 0.0332204;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 0.0322997;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 0.0330133;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 0.0291375;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 0.0316344;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 0.0307188;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 0.0348047;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 0.0357255;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 0.0370466;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 0.0397689;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 0.0436007;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 0.0417787;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 0.0418948;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 0.0437122;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 0.0338961;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 0.0329708;
    }
    ff (IQ,IQN) {
      next_state : "(DE&D)|(!DE&IQ)";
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
            "288695, 296016, 308245, 328568, 363672, 427648, 540580", \
            "291713, 298969, 311047, 331445, 366200, 430328, 543209", \
            "297637, 304913, 317138, 337385, 372390, 436292, 548975", \
            "307479, 314779, 326972, 347226, 382284, 446176, 558925", \
            "327198, 334508, 346701, 366963, 402024, 465966, 578808", \
            "366856, 374165, 386367, 406633, 441708, 505660, 618554", \
            "446623, 453935, 466141, 486411, 521494, 585436, 698369" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "38684.5, 43653.2, 53218.5, 72038.5, 110083, 179738, 317144", \
            "38680.6, 43655.3, 53216.1, 72043, 110083, 179738, 317145", \
            "38676.4, 43647.2, 53210.2, 72040.8, 110078, 179740, 317150", \
            "38687.3, 43663.3, 53215.1, 72040.9, 110081, 179736, 317149", \
            "38693.3, 43668, 53210.3, 72041.1, 110082, 179737, 317149", \
            "38712.2, 43680, 53216.3, 72057, 110091, 179742, 317150", \
            "38729.6, 43692.1, 53243.8, 72073.4, 110093, 179751, 317151" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "235184, 245568, 262557, 289805, 334846, 414441, 552922", \
            "238109, 248427, 265272, 292590, 337313, 417054, 555488", \
            "243925, 254257, 271233, 298406, 343359, 422889, 561154", \
            "253723, 264077, 281016, 308187, 353195, 432710, 571029", \
            "273704, 284060, 301004, 328189, 373192, 452757, 591161", \
            "314410, 324780, 341748, 368953, 413973, 493541, 631978", \
            "396125, 406530, 423541, 450775, 495799, 575356, 713830" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "57169.4, 64017.3, 76789.2, 101250, 150021, 240712, 416622", \
            "57132.3, 63989.4, 76761, 101240, 150015, 240709, 416622", \
            "57081.3, 63941.6, 76734.3, 101221, 150012, 240706, 416617", \
            "57047.5, 63913, 76712.3, 101206, 150009, 240703, 416621", \
            "57088.4, 63936.6, 76724.1, 101214, 150011, 240706, 416618", \
            "57252.1, 64064.1, 76806.9, 101277, 150050, 240713, 416616", \
            "57579.2, 64348, 77034.5, 101404, 150105, 240727, 416609" \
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
            "396024, 407988, 428134, 459918, 503779, 576928, 712461", \
            "398606, 410512, 430528, 462369, 505912, 579157, 714650", \
            "404012, 415939, 436076, 467793, 511563, 584637, 719930", \
            "413160, 425109, 445219, 476940, 520765, 593852, 729245", \
            "431705, 443653, 463761, 495483, 539306, 612441, 747948", \
            "469205, 481151, 501268, 532995, 576834, 649969, 785513", \
            "545000, 556948, 577062, 608794, 652634, 725740, 861312" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "67621.6, 75261, 89362.3, 117555, 173408, 267758, 432901", \
            "67622.5, 75258.1, 89361.5, 117554, 173409, 267755, 432897", \
            "67620.6, 75260.4, 89358.2, 117554, 173405, 267755, 432891", \
            "67622.7, 75258.6, 89353.2, 117552, 173408, 267750, 432879", \
            "67618.2, 75258.7, 89354.9, 117554, 173404, 267751, 432873", \
            "67619.3, 75251.8, 89350.8, 117553, 173412, 267770, 432886", \
            "67627.9, 75252.5, 89353.1, 117567, 173440, 267879, 432977" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00157741, 0.00157881, 0.00158088, 0.00158389, 0.00158763, 0.001592, 0.00159637", \
            "0.0015755, 0.00157675, 0.0015792, 0.00158201, 0.00158493, 0.00159015, 0.00159453", \
            "0.00157357, 0.0015749, 0.00157678, 0.00157967, 0.00158351, 0.00158711, 0.00159112", \
            "0.00157037, 0.00157177, 0.00157388, 0.00157659, 0.00158022, 0.00158433, 0.00158889", \
            "0.00156574, 0.00156715, 0.00156913, 0.00157194, 0.00157552, 0.00157944, 0.00158369", \
            "0.00155947, 0.00156082, 0.00156279, 0.00156559, 0.00156904, 0.00157289, 0.00157673", \
            "0.00155281, 0.00155417, 0.00155611, 0.00155877, 0.00156205, 0.00156568, 0.0015694" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00137199, 0.00137412, 0.00137701, 0.00138079, 0.00138497, 0.0013887, 0.00139095", \
            "0.00137045, 0.00137241, 0.00137565, 0.00137927, 0.00138266, 0.0013872, 0.00138947", \
            "0.00136888, 0.00137093, 0.00137364, 0.00137734, 0.00138163, 0.00138466, 0.00138653", \
            "0.00136583, 0.00136794, 0.00137087, 0.00137439, 0.00137848, 0.00138202, 0.00138446", \
            "0.00136073, 0.00136286, 0.00136569, 0.00136935, 0.00137338, 0.00137676, 0.00137897", \
            "0.00135292, 0.001355, 0.00135782, 0.00136141, 0.00136534, 0.00136874, 0.00137055", \
            "0.00134294, 0.00134501, 0.00134776, 0.00135126, 0.00135507, 0.00135826, 0.00136009" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00189012;
      rise_capacitance : 0.0018896;
      fall_capacitance : 0.00189064;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("274614, 274074, 276208, 417551");
        }
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("603090, 597898, 584631, 558576");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.00058864, 0.000586711, 0.000584749, 0.00058147, 0.000576745, 0.000570273, 0.000562711");
        }
        fall_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.00074999, 0.000748842, 0.000747838, 0.000745364, 0.000741386, 0.000734448, 0.00072481");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00132779;
      rise_capacitance : 0.00130738;
      fall_capacitance : 0.0013482;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "292936, 292991, 309747, 408562", \
            "283028, 283295, 299970, 398571", \
            "250037, 250726, 266992, 365685", \
            "115523, 116138, 132996, 233387" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "619928, 622070, 638519, 734287", \
            "605761, 608239, 624194, 720263", \
            "563723, 565790, 582281, 677794", \
            "428563, 430705, 446623, 542622" \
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
            "11153.4, 14177.9, 30222.2, 149079", \
            "19340.2, 22376.9, 39182.7, 157913", \
            "47006.2, 49552.7, 63612.3, 179752", \
            "154624, 154465, 148802, 235562" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-190725, -192893, -208518, -302245", \
            "-179877, -182450, -197804, -291700", \
            "-155225, -157431, -173515, -267663", \
            "-101978, -104010, -117470, -206202" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00305095;
      rise_capacitance : 0.00303873;
      fall_capacitance : 0.00306317;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "639437, 648276, 677935, 795783", \
            "625240, 634235, 663847, 781255", \
            "583392, 592300, 621890, 739133", \
            "448128, 456477, 486214, 603789" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "304387, 308887, 331247, 431493", \
            "294981, 298982, 321896, 421780", \
            "265671, 269589, 292342, 392145", \
            "144871, 148732, 171035, 271617" \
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
            "-406175, -415429, -445018, -562304", \
            "-394590, -403412, -432925, -550781", \
            "-360483, -369003, -398495, -516027", \
            "-275806, -284412, -314651, -432181" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-24896.2, -30501.2, -54434.2, -142770", \
            "-15633.6, -21098.4, -45255.5, -134092", \
            "8678.02, 3669.67, -19302.8, -108903", \
            "98186.6, 93067.8, 69618.6, -23549.4" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00606049;
      rise_capacitance : 0.00601565;
      fall_capacitance : 0.00610534;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "26168.6, 37374.9, 67871.7, 173519", \
            "16519, 27373.2, 57851.3, 163779", \
            "-14729.8, -3669.67, 26168.4, 130552", \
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
            "89190.4, 77759.7, 51722.3, -55736.6", \
            "98141.9, 86469.4, 60642.2, -46652.7", \
            "127697, 115828, 90018.5, -16894.1", \
            "247182, 235570, 207801, 103882" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("392093, 397553, 432268, 623566");
        }
      }
    }
  }
}
