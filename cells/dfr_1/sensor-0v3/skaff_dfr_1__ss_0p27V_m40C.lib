/* skaff_dfr_1 at ss_0p27V_m40C: characterized by skaff with ngspice (mos_ss, 0.27 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=e917ed7b711157e5 figures=72d4396fc4de05db */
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
  cell (skaff_dfr_1) {
    area : 61.6896;
    cell_leakage_power : 0.0324102;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 0.0324352;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 0.0270377;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 0.0340228;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 0.0349412;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 0.0284596;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 0.0323352;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 0.0309627;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 0.030043;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 0.036247;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 0.0380676;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 0.0321993;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 0.0321709;
    }
    ff (IQ,IQN) {
      next_state : "D";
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
            "288791, 296349, 309064, 330428, 367583, 430211, 540853", \
            "291805, 299300, 311865, 333304, 370181, 432935, 543439", \
            "297732, 305249, 317962, 339250, 376328, 438886, 549344", \
            "307581, 315120, 327799, 349097, 386202, 448740, 559211", \
            "327301, 334843, 347526, 368827, 405942, 468533, 579090", \
            "366928, 374471, 387160, 408465, 445582, 508194, 618805", \
            "446619, 454162, 466858, 488167, 525289, 587896, 698539" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "39323.8, 44688.9, 55048.6, 75391.6, 112374, 177625, 312527", \
            "39332.2, 44685.7, 55044.3, 75393.5, 112379, 177630, 312533", \
            "39329.4, 44693.8, 55049.3, 75395.9, 112377, 177628, 312536", \
            "39338.8, 44683.3, 55049, 75399.3, 112374, 177627, 312525", \
            "39339, 44694.9, 55048.8, 75401.1, 112378, 177629, 312527", \
            "39348.2, 44706.6, 55045.2, 75407.8, 112387, 177632, 312532", \
            "39378.8, 44706, 55056.6, 75419.8, 112405, 177629, 312536" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "215993, 226192, 243268, 271335, 318585, 398823, 532091", \
            "218861, 229005, 245959, 274091, 321143, 401503, 534659", \
            "224840, 234998, 252073, 280085, 327284, 407493, 540634", \
            "235013, 245199, 262248, 290275, 337497, 417672, 550796", \
            "255519, 265728, 282800, 310843, 358084, 438305, 571488", \
            "296730, 306977, 324098, 352180, 399433, 479670, 612888", \
            "378810, 389120, 406295, 434426, 481704, 561936, 695191" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "54108.7, 62091.4, 76708.1, 103939, 153799, 237413, 410210", \
            "54067.9, 62059.1, 76681, 103923, 153799, 237413, 410209", \
            "54057.3, 62044.9, 76672.7, 103919, 153790, 237411, 410201", \
            "54107.5, 62088, 76700.9, 103933, 153798, 237410, 410208", \
            "54267.9, 62224.7, 76802, 104006, 153828, 237417, 410206", \
            "54611.3, 62517.4, 77003.2, 104134, 153890, 237433, 410203", \
            "55089.8, 62933.3, 77327, 104337, 153979, 237456, 410207" \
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
            "394887, 407209, 428073, 461116, 506403, 580311, 712071", \
            "397472, 409737, 430472, 463568, 508603, 582596, 714239", \
            "402889, 415176, 436033, 469005, 514224, 588070, 719654", \
            "412051, 424359, 445189, 478169, 523421, 597266, 728898", \
            "430614, 442919, 463751, 496724, 541986, 615880, 747622", \
            "468133, 480439, 501274, 534259, 579526, 653424, 785199", \
            "543943, 556249, 577085, 610071, 655337, 729210, 861010" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "69507.8, 77911.5, 94163.3, 125696, 182009, 259813, 419413", \
            "69510.6, 77908.9, 94164.5, 125692, 182010, 259811, 419414", \
            "69508.7, 77909.6, 94162, 125688, 182007, 259806, 419401", \
            "69504.4, 77910.2, 94161.5, 125689, 182008, 259800, 419386", \
            "69502.5, 77900.3, 94155, 125692, 182004, 259802, 419380", \
            "69501.6, 77901.6, 94151.6, 125684, 182021, 259823, 419382", \
            "69511.8, 77908.6, 94161.4, 125712, 182099, 259936, 419477" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00144608, 0.00144762, 0.00144995, 0.0014531, 0.00145683, 0.00146109, 0.00146539", \
            "0.00144414, 0.00144554, 0.00144826, 0.00145124, 0.00145391, 0.00145919, 0.00146351", \
            "0.00144221, 0.0014437, 0.00144587, 0.00144891, 0.00145276, 0.00145638, 0.00146046", \
            "0.00143908, 0.00144067, 0.00144302, 0.00144587, 0.00144948, 0.00145318, 0.0014569", \
            "0.0014345, 0.00143603, 0.00143827, 0.00144124, 0.00144476, 0.00144862, 0.00145241", \
            "0.0014279, 0.00142939, 0.00143162, 0.00143451, 0.00143791, 0.00144169, 0.00144556", \
            "0.00142081, 0.00142231, 0.00142445, 0.00142726, 0.00143052, 0.00143411, 0.00143783" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064");
          values ( \
            "0.00131078, 0.00131291, 0.00131598, 0.00131998, 0.00132412, 0.00132767, 0.0013298", \
            "0.00130915, 0.00131113, 0.00131458, 0.00131841, 0.00132156, 0.0013261, 0.00132819", \
            "0.00130756, 0.00130961, 0.00131253, 0.00131647, 0.0013207, 0.00132368, 0.00132558", \
            "0.00130454, 0.00130669, 0.00130982, 0.00131355, 0.00131757, 0.00132063, 0.00132223", \
            "0.00129953, 0.00130164, 0.00130465, 0.00130853, 0.00131248, 0.00131572, 0.00131736", \
            "0.00129138, 0.00129344, 0.00129645, 0.00130025, 0.00130409, 0.00130731, 0.00130909", \
            "0.00128052, 0.00128256, 0.00128552, 0.00128926, 0.00129296, 0.00129609, 0.00129782" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00188982;
      rise_capacitance : 0.00188934;
      fall_capacitance : 0.00189029;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("232067, 231567, 236402, 421796");
        }
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("435709, 430629, 418392, 435389");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000601183, 0.000599255, 0.000597348, 0.000594186, 0.000589496, 0.000582616, 0.000574091");
        }
        fall_power (passive_power_7) {
          index_1 ("1500, 6000, 15000, 30000, 60000, 120000, 240000");
          values ("0.000751167, 0.000750091, 0.000749071, 0.000746536, 0.000742396, 0.000734699, 0.000723636");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00133099;
      rise_capacitance : 0.00134656;
      fall_capacitance : 0.00131541;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "84724.7, 88098.9, 110016, 219979", \
            "74095.5, 77598.2, 99406.5, 209730", \
            "37231.1, 41212, 64749.2, 176320", \
            "-87651.5, -84729.8, -63408.4, 50733.5" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "345641, 347667, 368097, 476981", \
            "331388, 333599, 353730, 462939", \
            "291988, 294663, 314622, 424144", \
            "183999, 185113, 205190, 311542" \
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
            "83280.1, 76494.4, 58006, 177251", \
            "91528.6, 85148.6, 66253.8, 187090", \
            "119659, 113306, 94260.7, 209852", \
            "234388, 227989, 203918, 278888" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-49935.8, -52000.1, -71482.8, -178797", \
            "-36896.5, -39041.1, -58808.1, -167619", \
            "-33699.8, -33052.6, -42561.8, -143839", \
            "13154.6, 11205, -2576.89, -80467.4" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00561861;
      rise_capacitance : 0.00556235;
      fall_capacitance : 0.00567486;
      max_transition : 240000;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("1500, 15000, 60000, 240000");
          index_2 ("1500, 15000, 60000, 240000");
          values ( \
            "-10308.4, -1718.35, 28469.3, 140742", \
            "-20230.5, -12069.5, 18209.6, 130906", \
            "-52564.3, -44461.6, -14491.6, 98123.5", \
            "-179456, -171140, -143367, -30822.2" \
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
            "87098.4, 73916, 51285.1, -52120.7", \
            "95957, 82906.9, 59720.7, -42903.7", \
            "125712, 112286, 89506.3, -13310", \
            "244170, 231021, 207023, 105582" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("1500, 15000, 60000, 240000");
          values ("339192, 345445, 384054, 582784");
        }
      }
    }
  }
}
