/* skaff_dfre_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=ea0f88c8774f2615 figures=74cac72d5cd2f9e3 */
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
  cell (skaff_dfre_1) {
    area : 72.576;
    cell_leakage_power : 774.128;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 786.726;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 785.859;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 675.859;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 737.249;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 786.732;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 785.776;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 835.343;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 836.209;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 773.013;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 772.147;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 546.478;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 723.536;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 773.019;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 772.063;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 821.63;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 822.496;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 789.566;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 822.221;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 823.787;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 807.071;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 823.4;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 840.115;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 841.651;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 597.118;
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
            "0.126666, 0.210302, 0.262199, 0.346384, 0.485896, 0.71796, 1.10452", \
            "0.155755, 0.239418, 0.291322, 0.375534, 0.515135, 0.747329, 1.13389", \
            "0.175615, 0.259292, 0.311188, 0.395395, 0.534996, 0.767208, 1.15377", \
            "0.202629, 0.286324, 0.338205, 0.422401, 0.561991, 0.794217, 1.18079", \
            "0.236573, 0.320296, 0.372176, 0.456359, 0.595934, 0.828149, 1.21477", \
            "0.273212, 0.35695, 0.408824, 0.492985, 0.632548, 0.864742, 1.25144", \
            "0.299757, 0.383459, 0.435331, 0.519474, 0.659009, 0.891173, 1.2779" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0231644, 0.125276, 0.196844, 0.31662, 0.517974, 0.855, 1.41769", \
            "0.0231585, 0.125276, 0.196849, 0.316625, 0.517972, 0.855003, 1.41769", \
            "0.0231613, 0.125279, 0.196848, 0.316626, 0.517981, 0.855002, 1.41769", \
            "0.0231685, 0.125277, 0.196848, 0.316624, 0.517982, 0.855011, 1.41769", \
            "0.0231841, 0.125295, 0.196861, 0.316636, 0.51798, 0.855004, 1.41769", \
            "0.023263, 0.125327, 0.196879, 0.316644, 0.517982, 0.855009, 1.41769", \
            "0.023509, 0.125379, 0.196901, 0.316659, 0.517962, 0.854991, 1.41768" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10301, 0.172527, 0.205954, 0.252032, 0.320344, 0.426185, 0.597907", \
            "0.131194, 0.200477, 0.233888, 0.279983, 0.348371, 0.454346, 0.626067", \
            "0.150508, 0.219497, 0.252869, 0.298937, 0.367313, 0.473285, 0.645003", \
            "0.177031, 0.245573, 0.278886, 0.324936, 0.3933, 0.499272, 0.670998", \
            "0.210743, 0.278713, 0.311914, 0.357894, 0.426236, 0.532199, 0.70396", \
            "0.247546, 0.31556, 0.348649, 0.394586, 0.462946, 0.568928, 0.740707", \
            "0.274716, 0.345196, 0.378394, 0.424445, 0.492956, 0.599039, 0.770892" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245277, 0.0870056, 0.117939, 0.164701, 0.242346, 0.376703, 0.607787", \
            "0.024372, 0.0868579, 0.117823, 0.164628, 0.242298, 0.376682, 0.607778", \
            "0.0243091, 0.0866679, 0.117673, 0.164519, 0.242245, 0.376657, 0.607781", \
            "0.024255, 0.0864053, 0.117473, 0.164403, 0.242196, 0.376635, 0.607774", \
            "0.0246767, 0.0860165, 0.117123, 0.164178, 0.242072, 0.376625, 0.607776", \
            "0.026737, 0.085978, 0.117009, 0.164107, 0.24213, 0.376675, 0.607847", \
            "0.031505, 0.087717, 0.118157, 0.16497, 0.242792, 0.377195, 0.608132" \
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
            "0.210533, 0.288656, 0.31852, 0.360105, 0.423741, 0.526557, 0.697176", \
            "0.240907, 0.319018, 0.348907, 0.390531, 0.45425, 0.55722, 0.727834", \
            "0.273876, 0.351972, 0.381865, 0.4235, 0.487237, 0.590224, 0.760841", \
            "0.341386, 0.419378, 0.449244, 0.490874, 0.554624, 0.65764, 0.828263", \
            "0.461153, 0.543702, 0.573639, 0.615254, 0.678965, 0.781932, 0.952525", \
            "0.639693, 0.732481, 0.763331, 0.805641, 0.869785, 0.972969, 1.14371", \
            "0.918577, 1.02096, 1.05256, 1.09543, 1.15986, 1.26301, 1.43359" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0544516, 0.100903, 0.125166, 0.164032, 0.236801, 0.371208, 0.604844", \
            "0.054475, 0.100901, 0.125135, 0.164022, 0.236798, 0.371208, 0.604837", \
            "0.0544771, 0.100923, 0.125128, 0.164008, 0.236771, 0.371189, 0.604834", \
            "0.054805, 0.101244, 0.125241, 0.164015, 0.236776, 0.371205, 0.604846", \
            "0.0669515, 0.10767, 0.129304, 0.165892, 0.23745, 0.371391, 0.604886", \
            "0.086622, 0.120552, 0.138458, 0.171043, 0.240064, 0.372844, 0.60559", \
            "0.108183, 0.137433, 0.149748, 0.176753, 0.242639, 0.373946, 0.606208" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395585, 0.0398313, 0.0399444, 0.0400566, 0.0401592, 0.0402354, 0.0402999", \
            "0.0392403, 0.0395164, 0.0396271, 0.0397472, 0.0398634, 0.0399581, 0.0400253", \
            "0.03953, 0.0398059, 0.0399148, 0.0400301, 0.0401445, 0.0402444, 0.0403116", \
            "0.0405156, 0.0407892, 0.0408942, 0.0410036, 0.0411039, 0.0411775, 0.041242", \
            "0.042994, 0.0432629, 0.0433619, 0.0434677, 0.0435653, 0.0436784, 0.0437627", \
            "0.0485197, 0.0487766, 0.0488685, 0.0489644, 0.0490675, 0.0491688, 0.0492821", \
            "0.0601903, 0.0604238, 0.0605091, 0.0606004, 0.060687, 0.0608042, 0.0608132" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0340474, 0.0342775, 0.034327, 0.0343599, 0.0343851, 0.0343934, 0.0344102", \
            "0.0335743, 0.0337982, 0.03385, 0.0338932, 0.0339299, 0.033953, 0.0339701", \
            "0.0337139, 0.0339257, 0.0339818, 0.034027, 0.0340646, 0.0341073, 0.0341264", \
            "0.0344925, 0.0346799, 0.0347412, 0.0347895, 0.0348281, 0.0348609, 0.0348792", \
            "0.0367277, 0.0368586, 0.0369247, 0.0369798, 0.0370231, 0.0370646, 0.0370928", \
            "0.0420767, 0.0420811, 0.0421461, 0.0422042, 0.0422531, 0.0422956, 0.0423368", \
            "0.0538115, 0.0535846, 0.0536355, 0.0536896, 0.0537387, 0.0537839, 0.0538208" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00263752;
      rise_capacitance : 0.00268264;
      fall_capacitance : 0.00259241;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.107566, 0.206961, 0.261332, 0.271519");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.23831, 0.323189, 0.491248, 0.712892");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.014723, 0.0143786, 0.0145861, 0.0154214, 0.0176498, 0.0228022, 0.0339344");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0189769, 0.0187301, 0.0190081, 0.0199345, 0.0222366, 0.0274288, 0.0386345");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00215217;
      rise_capacitance : 0.00205059;
      fall_capacitance : 0.00225375;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0951585, 0.227068, 0.277263, 0.262564", \
            "0.00391942, 0.148551, 0.18605, 0.153275", \
            "-0.0327912, 0.125937, 0.176105, 0.128133", \
            "-0.0449707, 0.122794, 0.201094, 0.160899" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.18667, 0.399243, 0.682391, 1.08281", \
            "0.0931323, 0.30752, 0.569585, 0.906762", \
            "0.091638, 0.300194, 0.568818, 0.915431", \
            "0.128127, 0.339825, 0.621402, 0.989094" \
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
            "-0.00746047, 0.139864, 0.402193, 0.842823", \
            "0.0584749, 0.0636591, 0.210128, 0.47541", \
            "0.0908582, 0.0573132, 0.179478, 0.425103", \
            "0.106582, 0.0575085, 0.169882, 0.429252" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0544201, -0.209729, -0.339482, -0.511306", \
            "-0.0373059, -0.207789, -0.359905, -0.563559", \
            "-0.052005, -0.241734, -0.418873, -0.644616", \
            "-0.0929208, -0.296419, -0.504979, -0.75105" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00379068;
      rise_capacitance : 0.00384731;
      fall_capacitance : 0.00373405;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.195098, 0.32747, 0.417962, 0.496746", \
            "0.101889, 0.231035, 0.318812, 0.393518", \
            "0.100855, 0.222622, 0.306058, 0.375735", \
            "0.138396, 0.256352, 0.33725, 0.403902" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.136098, 0.288357, 0.424325, 0.588962", \
            "0.056462, 0.210789, 0.354637, 0.529239", \
            "0.024354, 0.177652, 0.324622, 0.50534", \
            "0.0137065, 0.16787, 0.315544, 0.500608" \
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
            "-0.0985701, -0.229487, -0.313321, -0.375408", \
            "-0.0608405, -0.180795, -0.2577, -0.315517", \
            "-0.073204, -0.188895, -0.261788, -0.319638", \
            "-0.111991, -0.226301, -0.297785, -0.35431" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0580323, -0.169004, -0.261708, -0.377835", \
            "-0.00720333, -0.145551, -0.261914, -0.402878", \
            "0.0235743, -0.115819, -0.237511, -0.387342", \
            "0.0405699, -0.0960827, -0.220827, -0.374147" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00783848;
      rise_capacitance : 0.00791764;
      fall_capacitance : 0.00775932;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00257363, 0.0831177, 0.21363, 0.496746", \
            "-0.117038, -0.0336648, 0.0322152, 0.173556", \
            "-0.168281, -0.0842949, -0.025249, 0.0372165", \
            "-0.191664, -0.107593, -0.0514855, -0.005236" \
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
            "0.0362882, -0.0230378, -0.0262674, 0.0116594", \
            "0.137289, 0.0719075, 0.0647221, 0.102567", \
            "0.184871, 0.119146, 0.108076, 0.144616", \
            "0.209267, 0.14766, 0.13239, 0.168891" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.189845, 0.518527, 0.855399, 1.31296");
        }
      }
    }
  }
}
