/* skaff_dfrs_1 at ss_0p27V_m40C: characterized by skaff with ngspice (mos_ss, 0.27 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=58c0ce1191d8f21c figures=baf37cb0db08d481 */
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
  cell (skaff_dfrs_1) {
    area : 76.2048;
    cell_leakage_power : 0.0571046;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 0.0481781;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 0.0417741;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 0.0473006;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 0.0491222;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 0.0431981;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 0.0367982;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 0.0423181;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 0.0441398;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 0.0635116;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 0.0614886;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 0.0668634;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 0.0686789;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 0.0629919;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 0.0620687;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 0.0623614;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 0.0604859;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 0.0713978;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 0.062528;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 0.0729825;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 0.0739037;
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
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
            "288365, 295920, 308492, 329364, 365509, 428655, 537968", \
            "291385, 298886, 311301, 332233, 368249, 431422, 540413", \
            "297310, 304823, 317398, 338185, 374281, 437311, 546433", \
            "307158, 314695, 327228, 348051, 384125, 447210, 556393", \
            "326874, 334412, 346955, 367778, 403869, 466976, 576229", \
            "366496, 374037, 386584, 407407, 443506, 506636, 615921", \
            "446178, 453716, 466262, 487094, 523200, 586321, 695636" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "38404.6, 43577.6, 53495.7, 73035.4, 110619, 175683, 311770", \
            "38400, 43575.2, 53492.6, 73041.8, 110618, 175681, 311770", \
            "38411.6, 43566.4, 53497.7, 73045, 110618, 175682, 311774", \
            "38410.7, 43578.7, 53486.9, 73048.7, 110615, 175679, 311768", \
            "38421.5, 43584.9, 53491.2, 73054.1, 110621, 175681, 311772", \
            "38431.2, 43594.7, 53506, 73053.3, 110622, 175676, 311771", \
            "38437.7, 43615.1, 53517.6, 73060.2, 110633, 175692, 311773" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "196601, 204482, 217960, 240951, 281620, 355083, 485841", \
            "199606, 207436, 220767, 243814, 284372, 357865, 488324", \
            "205602, 213441, 226922, 249834, 290463, 363824, 494407", \
            "215597, 223464, 236906, 259856, 300461, 373876, 504512", \
            "235611, 243482, 256943, 279891, 320520, 393953, 524650", \
            "275782, 283673, 297149, 320114, 360754, 434206, 564920", \
            "356260, 364174, 377681, 400661, 441310, 514749, 645493" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "40033, 46861.2, 59785.8, 84847.9, 133174, 220431, 400406", \
            "40018.8, 46856.1, 59778.4, 84848.2, 133171, 220433, 400407", \
            "40020.4, 46854.5, 59771.7, 84846.6, 133171, 220432, 400409", \
            "40044.7, 46872.1, 59785.9, 84855.3, 133173, 220429, 400407", \
            "40108.4, 46921.5, 59827.8, 84872.1, 133185, 220431, 400404", \
            "40230.6, 47032.3, 59916, 84921.4, 133206, 220438, 400405", \
            "40424.5, 47198.3, 60053.3, 85016.4, 133242, 220451, 400407" \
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
            "314260, 324608, 341965, 371141, 422030, 511422, 648773", \
            "316301, 326626, 343935, 373129, 423895, 513266, 650482", \
            "321410, 331750, 349095, 378242, 429091, 518419, 655607", \
            "329692, 340034, 357379, 386533, 437398, 526765, 664032", \
            "346005, 356345, 373690, 402846, 453718, 543106, 680432", \
            "378308, 388650, 405994, 435152, 486024, 575431, 712805", \
            "442393, 452735, 470078, 499238, 550126, 639610, 777105" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "57731.1, 65544.7, 80870.8, 111132, 168612, 254991, 419914", \
            "57727, 65547.9, 80865.7, 111128, 168611, 254990, 419913", \
            "57729.1, 65547.3, 80864.1, 111127, 168612, 254986, 419910", \
            "57723.6, 65546.1, 80868.6, 111127, 168613, 254992, 419909", \
            "57726.8, 65545.7, 80857.7, 111130, 168622, 255009, 419923", \
            "57733, 65550.7, 80870.1, 111143, 168660, 255076, 419976", \
            "57765.2, 65592, 80910.6, 111210, 168801, 255320, 420168" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "649658, 664803, 687464, 715823, 773509, 875452, 994795", \
            "652596, 667693, 690222, 718630, 776192, 878151, 997221", \
            "658393, 673495, 696158, 724437, 782082, 883919, 1003087", \
            "667946, 683075, 705707, 734011, 791647, 893530, 1012748", \
            "686974, 702101, 724733, 753039, 810697, 912601, 1031876", \
            "724995, 740124, 762755, 791066, 848713, 950627, 1069927", \
            "801227, 816343, 838945, 867224, 924761, 1026678, 1146002" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "87846.6, 96448.4, 112477, 143261, 199164, 253049, 349724", \
            "87841.8, 96447.9, 112474, 143261, 199162, 253046, 349718", \
            "87841.7, 96450.1, 112475, 143261, 199160, 253042, 349723", \
            "87846, 96448.7, 112470, 143257, 199163, 253046, 349722", \
            "87836, 96446.4, 112470, 143255, 199161, 253044, 349716", \
            "87836, 96436.5, 112465, 143250, 199155, 253035, 349725", \
            "87829.1, 96428.4, 112451, 143238, 199143, 253033, 349728" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00154499, 0.00154628, 0.00154836, 0.00155168, 0.0015558, 0.00156034, 0.00156468", \
            "0.00154309, 0.00154424, 0.00154643, 0.00154988, 0.00155325, 0.00155844, 0.00156279", \
            "0.00154117, 0.00154253, 0.00154433, 0.00154757, 0.0015518, 0.00155588, 0.00156021", \
            "0.00153802, 0.00153931, 0.00154126, 0.00154451, 0.00154855, 0.00155248, 0.00155681", \
            "0.00153332, 0.00153457, 0.00153653, 0.00153971, 0.0015436, 0.00154775, 0.00155171", \
            "0.00152639, 0.0015276, 0.00152957, 0.0015327, 0.00153651, 0.00154059, 0.00154448", \
            "0.00151851, 0.0015197, 0.00152161, 0.00152464, 0.00152826, 0.00153219, 0.00153583" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00151001, 0.00151205, 0.00151509, 0.00151923, 0.0015236, 0.00152733, 0.00152953", \
            "0.00150836, 0.00151026, 0.00151342, 0.00151769, 0.00152138, 0.00152577, 0.0015279", \
            "0.00150678, 0.0015089, 0.00151169, 0.00151579, 0.00152024, 0.00152362, 0.00152576", \
            "0.00150379, 0.00150586, 0.00150883, 0.00151291, 0.00151722, 0.00152048, 0.00152265", \
            "0.00149878, 0.00150085, 0.00150382, 0.00150788, 0.00151202, 0.00151545, 0.00151739", \
            "0.00149067, 0.00149268, 0.00149567, 0.00149968, 0.00150371, 0.00150711, 0.00150898", \
            "0.00147984, 0.00148182, 0.00148477, 0.00148868, 0.00149244, 0.00149581, 0.00149772" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00189142;
      rise_capacitance : 0.00189096;
      fall_capacitance : 0.00189188;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("215628, 215577, 222404, 422749");
        }
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("338693, 333552, 323712, 413836");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000601148, 0.000599222, 0.000597323, 0.000594187, 0.000589534, 0.000582658, 0.000574121");
        }
        fall_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000751905, 0.000750874, 0.000749836, 0.000747308, 0.000743136, 0.000735423, 0.000724407");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00132636;
      rise_capacitance : 0.00135244;
      fall_capacitance : 0.00130028;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "105780, 108991, 130868, 239942", \
            "95212.6, 98970.3, 120219, 229901", \
            "61348.4, 64565.6, 86266.9, 195880", \
            "-71093.2, -68056.4, -47136.3, 67571.5" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "258711, 260901, 281206, 389897", \
            "244243, 246718, 267018, 375505", \
            "205952, 208199, 228204, 337089", \
            "143935, 143999, 156084, 251781" \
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
            "75957.1, 68665.8, 49000.3, 139110", \
            "84331.6, 76983.8, 56873.1, 150826", \
            "112478, 105044, 84163.4, 173066", \
            "227478, 219525, 193734, 220203" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-43506.7, -45910.2, -65095.4, -169130", \
            "-31089.7, -33155.4, -52644.2, -157639", \
            "-27590.9, -27383.9, -36140.3, -133989", \
            "26734.2, 24888, 10680.6, -68420.4" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00430045;
      rise_capacitance : 0.00423567;
      fall_capacitance : 0.00436522;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-550.913, 9005.58, 38696.8, 149865", \
            "-10921.9, -871.328, 28410.6, 139843", \
            "-43955, -34755.2, -4488.58, 107549", \
            "-171841, -163481, -135561, -22411.2" \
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
            "86547.9, 73815.3, 50790, -51978", \
            "95387.3, 82804.1, 59203.2, -43312.8", \
            "124570, 112175, 88912.3, -13810.6", \
            "243266, 230885, 206920, 105603" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("288916, 294376, 327669, 493632");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.0012053;
      rise_capacitance : 0.00120421;
      fall_capacitance : 0.0012064;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "300650, 309821, 339373, 458626", \
            "286697, 295967, 325272, 444532", \
            "249282, 258114, 287828, 406793", \
            "137169, 146271, 175476, 295075" \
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
            "-148991, -158341, -187692, -307109", \
            "-139878, -148667, -178473, -297310", \
            "-110221, -119065, -149057, -267987", \
            "4930.58, -3890.98, -33531.5, -152461" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("517253, 513983, 509972, 594650");
        }
      }
    }
  }
}
