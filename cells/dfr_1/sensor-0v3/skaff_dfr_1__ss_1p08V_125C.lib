/* skaff_dfr_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=72070d5d5f3b9f3a figures=d30e41dc504441eb */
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
  cell (skaff_dfr_1) {
    area : 61.6896;
    cell_leakage_power : 1381.01;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 1072.02;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 997.612;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 1273.23;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 1303.5;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 1380.21;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 1554.97;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 1611.69;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 1581.43;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 1391.95;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 1548.61;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 1657.32;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 1199.55;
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
            "0.303052, 0.505548, 0.633533, 0.841118, 1.18722, 1.76358, 2.7241", \
            "0.338152, 0.54075, 0.668837, 0.876675, 1.22321, 1.8, 2.76052", \
            "0.372355, 0.574966, 0.703039, 0.910854, 1.25734, 1.83401, 2.79445", \
            "0.429957, 0.632599, 0.760674, 0.968497, 1.31506, 1.89204, 2.85259", \
            "0.513935, 0.716607, 0.84466, 1.05246, 1.399, 1.97595, 2.93666", \
            "0.627739, 0.830507, 0.958534, 1.16629, 1.51282, 2.08977, 3.05081", \
            "0.769295, 0.97219, 1.10022, 1.30794, 1.65444, 2.23134, 3.1925" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0540478, 0.302325, 0.476347, 0.768409, 1.25854, 2.07884, 3.44661", \
            "0.0540552, 0.302322, 0.476341, 0.768414, 1.25852, 2.07884, 3.44662", \
            "0.0540517, 0.302328, 0.47634, 0.768423, 1.25854, 2.07885, 3.44661", \
            "0.0540572, 0.302329, 0.476351, 0.768424, 1.25854, 2.07883, 3.44661", \
            "0.054101, 0.302346, 0.476364, 0.768424, 1.25854, 2.07885, 3.44663", \
            "0.054227, 0.302375, 0.476367, 0.768438, 1.25854, 2.07886, 3.44665", \
            "0.054552, 0.302488, 0.476439, 0.768478, 1.25854, 2.07882, 3.44661" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.249278, 0.429624, 0.510641, 0.622736, 0.79005, 1.05262, 1.48164", \
            "0.284423, 0.464968, 0.546097, 0.658425, 0.826087, 1.08881, 1.51782", \
            "0.317721, 0.498142, 0.579254, 0.691575, 0.859225, 1.12186, 1.5508", \
            "0.373155, 0.552947, 0.634024, 0.746341, 0.91408, 1.17701, 1.60606", \
            "0.454791, 0.633468, 0.714422, 0.826669, 0.994356, 1.25724, 1.68633", \
            "0.566522, 0.743408, 0.824139, 0.936296, 1.10396, 1.36687, 1.79607", \
            "0.707273, 0.88309, 0.963489, 1.07552, 1.24315, 1.50604, 1.93526" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0640293, 0.217595, 0.287323, 0.394916, 0.581861, 0.907748, 1.46893", \
            "0.0641501, 0.217688, 0.287394, 0.394939, 0.581851, 0.907721, 1.46893", \
            "0.0640625, 0.217627, 0.287342, 0.394917, 0.581859, 0.907726, 1.46892", \
            "0.0635963, 0.217281, 0.28708, 0.394761, 0.581759, 0.907733, 1.46894", \
            "0.063302, 0.216626, 0.286568, 0.394435, 0.581574, 0.907674, 1.46894", \
            "0.063562, 0.215475, 0.285731, 0.393985, 0.581408, 0.907603, 1.46899", \
            "0.067589, 0.214424, 0.284828, 0.393441, 0.581239, 0.907582, 1.46896" \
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
            "0.5621, 0.747777, 0.818758, 0.919404, 1.07639, 1.3339, 1.76118", \
            "0.592726, 0.778517, 0.849622, 0.950605, 1.10821, 1.36525, 1.79251", \
            "0.627187, 0.812952, 0.884082, 0.985098, 1.14276, 1.39989, 1.82716", \
            "0.699662, 0.885362, 0.956512, 1.05756, 1.21528, 1.47249, 1.89974", \
            "0.848937, 1.03454, 1.1057, 1.20679, 1.36457, 1.62185, 2.04912", \
            "1.14514, 1.33092, 1.40203, 1.50313, 1.66095, 1.91834, 2.3458", \
            "1.63584, 1.84069, 1.91317, 2.01518, 2.17348, 2.43081, 2.85807" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126247, 0.24675, 0.296355, 0.385892, 0.566221, 0.895754, 1.46328", \
            "0.126244, 0.246705, 0.296311, 0.385842, 0.566238, 0.895737, 1.46328", \
            "0.126231, 0.246718, 0.296302, 0.385823, 0.566257, 0.895758, 1.46328", \
            "0.126221, 0.246813, 0.296349, 0.38586, 0.566241, 0.895728, 1.46331", \
            "0.126287, 0.247304, 0.29671, 0.386039, 0.566297, 0.895759, 1.46333", \
            "0.132639, 0.25016, 0.298045, 0.386565, 0.566451, 0.89585, 1.46338", \
            "0.184457, 0.27915, 0.3164, 0.395599, 0.570689, 0.897584, 1.46386" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237495, 0.0239865, 0.0240546, 0.0241252, 0.0242284, 0.0242914, 0.0243462", \
            "0.0235126, 0.0237513, 0.023828, 0.023905, 0.0239797, 0.0240373, 0.0240856", \
            "0.0233862, 0.0236232, 0.0236977, 0.0237705, 0.0238477, 0.0239052, 0.0239406", \
            "0.0233661, 0.0236016, 0.0236746, 0.0237514, 0.0238276, 0.0239003, 0.0239627", \
            "0.02357, 0.0238007, 0.0238699, 0.0239431, 0.024009, 0.0240827, 0.0241689", \
            "0.0242088, 0.0244322, 0.024496, 0.024563, 0.0246384, 0.0247045, 0.0247281", \
            "0.0256909, 0.0259053, 0.0259629, 0.0260222, 0.0260883, 0.0261783, 0.0262342" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021344, 0.0216197, 0.0216522, 0.0216763, 0.0217266, 0.021762, 0.0217789", \
            "0.0211006, 0.0213754, 0.021416, 0.0214458, 0.0214669, 0.0214832, 0.0214951", \
            "0.0209359, 0.021207, 0.0212462, 0.0212702, 0.0212957, 0.0213017, 0.0213073", \
            "0.0208137, 0.0210796, 0.021121, 0.0211532, 0.0211791, 0.0212049, 0.0212199", \
            "0.020852, 0.0211056, 0.0211498, 0.0211848, 0.0212147, 0.0212484, 0.0212836", \
            "0.0212609, 0.0214916, 0.02154, 0.0215787, 0.0216122, 0.0216369, 0.0216497", \
            "0.0224901, 0.0226761, 0.0227279, 0.0227717, 0.0228062, 0.0228367, 0.0228456" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00225946;
      rise_capacitance : 0.0022694;
      fall_capacitance : 0.00224952;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.251795, 0.421096, 0.642632, 0.825116");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.569006, 0.617532, 0.899685, 1.24797");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00986356, 0.00964047, 0.0095076, 0.00943186, 0.00952515, 0.00998787, 0.0112329");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0123651, 0.0121166, 0.0120104, 0.0119242, 0.0119947, 0.0124126, 0.0135702");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00192141;
      rise_capacitance : 0.0022544;
      fall_capacitance : 0.00158842;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.082703, 0.295775, 0.516407, 0.709257", \
            "-0.0905453, 0.11579, 0.34055, 0.518729", \
            "-0.209496, -0.00667653, 0.23437, 0.411811", \
            "-0.318842, -0.119392, 0.143946, 0.354367" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.382929, 0.606065, 0.977873, 1.54521", \
            "0.187376, 0.408186, 0.789002, 1.3157", \
            "0.097442, 0.313818, 0.692002, 1.20682", \
            "0.0733207, 0.290774, 0.646891, 1.15573" \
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
            "0.0421615, 0.205718, 0.536853, 1.09512", \
            "0.189671, 0.177735, 0.352902, 0.691269", \
            "0.301721, 0.205548, 0.246631, 0.469074", \
            "0.405031, 0.270258, 0.223284, 0.342468" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0501097, -0.238215, -0.419867, -0.637141", \
            "0.00253688, -0.1903, -0.383533, -0.615684", \
            "0.0178399, -0.187264, -0.41937, -0.674359", \
            "0.0107141, -0.19884, -0.479243, -0.769301" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00664793;
      rise_capacitance : 0.00672878;
      fall_capacitance : 0.00656708;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0265535, 0.119127, 0.29919, 0.61948", \
            "-0.229506, -0.0840331, 0.0783566, 0.293794", \
            "-0.380978, -0.236775, -0.0830519, 0.10755", \
            "-0.523542, -0.38105, -0.233928, -0.057399" \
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
            "0.0995441, -0.0298114, -0.132175, -0.20886", \
            "0.279532, 0.147254, 0.0434273, -0.0339543", \
            "0.421326, 0.286082, 0.18042, 0.0985622", \
            "0.555863, 0.421124, 0.313761, 0.22844" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.449191, 0.861948, 1.43813, 2.12852");
        }
      }
    }
  }
}
