/* skaff_dfre_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=bb3c88218b0e95fa code=312d0c207a5e6037 lef=dc587471bdb36ad9 models=e96709918b854933 netlist=906511a81cc69fb9 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=12e5644c7b43c353 figures=2d3db3e83e9ead11 */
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
    area : 72.576;
    cell_leakage_power : 1530.24;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 1246.6;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 1216.33;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 1133.93;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 1298.71;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 1530.19;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 1409.54;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 1447.8;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 1478.07;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 1554.8;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 1524.54;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 1691.29;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 1606.91;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 1838.39;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 1717.74;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 1756.01;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 1786.27;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 1498.62;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 1872.05;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 1603.59;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 1446.93;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 1311.89;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 1468.56;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 1980.77;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 1306.22;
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
            "0.30558, 0.507338, 0.635253, 0.843712, 1.1899, 1.76626, 2.72679", \
            "0.340745, 0.542604, 0.670619, 0.87933, 1.22595, 1.80276, 2.76329", \
            "0.375037, 0.576906, 0.704905, 0.913583, 1.26017, 1.83679, 2.79732", \
            "0.432591, 0.634487, 0.762485, 0.971176, 1.31783, 1.89481, 2.85538", \
            "0.516074, 0.717996, 0.84597, 1.05464, 1.40126, 1.97821, 2.93893", \
            "0.628793, 0.830785, 0.958739, 1.16737, 1.51398, 2.09094, 3.05199", \
            "0.768534, 0.970642, 1.09858, 1.30718, 1.65376, 2.23068, 3.19185" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0541353, 0.303054, 0.477928, 0.769601, 1.25971, 2.07922, 3.44691", \
            "0.054141, 0.30305, 0.477926, 0.769597, 1.2597, 2.07922, 3.44694", \
            "0.0541448, 0.303056, 0.477919, 0.769605, 1.25972, 2.07923, 3.44694", \
            "0.0541469, 0.303058, 0.477935, 0.769613, 1.25971, 2.07921, 3.44695", \
            "0.054168, 0.303059, 0.477945, 0.769599, 1.25972, 2.07922, 3.44694", \
            "0.054253, 0.303088, 0.477946, 0.769625, 1.25972, 2.07923, 3.44697", \
            "0.05453, 0.303171, 0.477994, 0.769657, 1.25973, 2.07919, 3.44694" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.252651, 0.427981, 0.511897, 0.625667, 0.794362, 1.05748, 1.48661", \
            "0.287532, 0.462951, 0.546969, 0.66098, 0.830065, 1.09345, 1.52258", \
            "0.320793, 0.496052, 0.580049, 0.694036, 0.863086, 1.12627, 1.5554", \
            "0.376251, 0.550922, 0.634873, 0.748861, 0.917992, 1.18153, 1.6107", \
            "0.457494, 0.631103, 0.714929, 0.828838, 0.997914, 1.26141, 1.69061", \
            "0.568145, 0.739955, 0.823532, 0.937331, 1.10639, 1.36991, 1.79921", \
            "0.706856, 0.877139, 0.960313, 1.07391, 1.24295, 1.50646, 1.93579" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642385, 0.21752, 0.290596, 0.401008, 0.585693, 0.910037, 1.46984", \
            "0.0642657, 0.217541, 0.290603, 0.40101, 0.585661, 0.910063, 1.46984", \
            "0.0641537, 0.217458, 0.290532, 0.400982, 0.585681, 0.91006, 1.46984", \
            "0.0636896, 0.217115, 0.290289, 0.40078, 0.585563, 0.909985, 1.46984", \
            "0.063342, 0.216481, 0.289799, 0.400486, 0.58543, 0.909951, 1.46982", \
            "0.063252, 0.21531, 0.288921, 0.399941, 0.585235, 0.909921, 1.46988", \
            "0.066409, 0.213998, 0.287803, 0.399263, 0.58493, 0.909847, 1.46986" \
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
            "0.561346, 0.742234, 0.815809, 0.918358, 1.07598, 1.33358, 1.76084", \
            "0.59179, 0.772797, 0.846498, 0.949394, 1.10763, 1.36476, 1.79202", \
            "0.626234, 0.807227, 0.88095, 0.983881, 1.14218, 1.39942, 1.82666", \
            "0.69872, 0.87969, 0.953429, 1.0564, 1.21475, 1.47205, 1.89929", \
            "0.848136, 1.02902, 1.10275, 1.20574, 1.36414, 1.62153, 2.04879", \
            "1.14482, 1.32575, 1.39934, 1.50226, 1.6607, 1.91819, 2.34563", \
            "1.63493, 1.83491, 1.90994, 2.01382, 2.17276, 2.43019, 2.85742" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124923, 0.253054, 0.311523, 0.402918, 0.574677, 0.898446, 1.46394", \
            "0.124926, 0.253049, 0.311488, 0.402908, 0.574644, 0.898464, 1.46395", \
            "0.124945, 0.253031, 0.311475, 0.402876, 0.574668, 0.898444, 1.46396", \
            "0.12497, 0.253067, 0.311469, 0.402824, 0.574664, 0.898398, 1.46395", \
            "0.125016, 0.253214, 0.311491, 0.402779, 0.574626, 0.89842, 1.46397", \
            "0.131061, 0.255626, 0.312335, 0.402877, 0.57457, 0.898453, 1.464", \
            "0.182178, 0.287953, 0.335676, 0.415541, 0.579914, 0.900373, 1.4645" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259444, 0.0261756, 0.0262439, 0.0263153, 0.0264155, 0.0264941, 0.0265415", \
            "0.025716, 0.0259487, 0.0260252, 0.0261031, 0.02617, 0.0262345, 0.0262852", \
            "0.0256012, 0.0258326, 0.0259069, 0.0259789, 0.0260519, 0.0261046, 0.0261553", \
            "0.0255858, 0.0258155, 0.0258884, 0.0259651, 0.026034, 0.0261148, 0.0261752", \
            "0.025784, 0.026009, 0.0260781, 0.0261513, 0.0262239, 0.0262938, 0.026337", \
            "0.0264086, 0.026627, 0.0266915, 0.0267574, 0.0268261, 0.0268896, 0.0269457", \
            "0.027876, 0.0280857, 0.0281446, 0.0282064, 0.0282649, 0.0283284, 0.0283553" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223858, 0.0226519, 0.0226846, 0.0227083, 0.0227555, 0.0227887, 0.0228082", \
            "0.0221438, 0.0224094, 0.0224504, 0.0224817, 0.0225053, 0.0225277, 0.0225425", \
            "0.0219878, 0.0222503, 0.0222895, 0.0223144, 0.0223385, 0.0223453, 0.0223627", \
            "0.0218751, 0.022132, 0.0221736, 0.0222061, 0.0222322, 0.0222583, 0.0222728", \
            "0.0219212, 0.0221654, 0.0222097, 0.0222446, 0.0222732, 0.0223038, 0.022333", \
            "0.0223338, 0.0225557, 0.0226041, 0.0226429, 0.0226752, 0.0227, 0.022713", \
            "0.0235572, 0.0237364, 0.0237882, 0.0238319, 0.0238674, 0.0238952, 0.0239161" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00225806;
      rise_capacitance : 0.00226755;
      fall_capacitance : 0.00224856;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.282286, 0.417854, 0.636321, 0.816911");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.618484, 0.64773, 0.901373, 1.23962");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00970014, 0.00948249, 0.00936198, 0.00930129, 0.00940945, 0.00988457, 0.0111384");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0123873, 0.0121419, 0.0120445, 0.0119762, 0.0120633, 0.0124924, 0.0136529");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00175104;
      rise_capacitance : 0.00173786;
      fall_capacitance : 0.00176421;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.288921, 0.465253, 0.76397, 1.06397", \
            "0.104011, 0.283483, 0.588152, 0.870807", \
            "-0.0189201, 0.156647, 0.472879, 0.756466", \
            "-0.12952, 0.0404876, 0.366887, 0.683052" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.49809, 0.717402, 1.08862, 1.69399", \
            "0.298351, 0.516756, 0.894063, 1.47105", \
            "0.201793, 0.416574, 0.79445, 1.36046", \
            "0.174142, 0.382132, 0.752583, 1.30682" \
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
            "-0.0186665, 0.168116, 0.521072, 1.11381", \
            "0.0893992, 0.0834131, 0.305167, 0.679349", \
            "0.184815, 0.0818934, 0.150773, 0.42697", \
            "0.27812, 0.152718, 0.082649, 0.270011" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.142224, -0.360135, -0.62151, -0.923797", \
            "-0.0789047, -0.28688, -0.563736, -0.878577", \
            "-0.0647487, -0.266869, -0.572274, -0.911148", \
            "-0.0707677, -0.269036, -0.606285, -0.980687" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00339248;
      rise_capacitance : 0.0034168;
      fall_capacitance : 0.00336816;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.514749, 0.726051, 0.95973, 1.22627", \
            "0.315088, 0.525815, 0.75906, 1.02427", \
            "0.220546, 0.426444, 0.654128, 0.913603", \
            "0.191371, 0.393913, 0.608944, 0.8572" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.404149, 0.600309, 0.871541, 1.19676", \
            "0.242559, 0.439753, 0.713102, 1.04369", \
            "0.128222, 0.326093, 0.599559, 0.93079", \
            "0.0276952, 0.226625, 0.497226, 0.831869" \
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
            "-0.259304, -0.470575, -0.701947, -0.959208", \
            "-0.149574, -0.355956, -0.575226, -0.822243", \
            "-0.121009, -0.322803, -0.531347, -0.768742", \
            "-0.120301, -0.318515, -0.521165, -0.749545" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.117698, -0.288282, -0.440286, -0.615426", \
            "-0.0649569, -0.256305, -0.467511, -0.686264", \
            "0.0117073, -0.181324, -0.416361, -0.677898", \
            "0.0993689, -0.0946794, -0.337627, -0.61656" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00711809;
      rise_capacitance : 0.00721118;
      fall_capacitance : 0.007025;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0090993, 0.128609, 0.302673, 0.621328", \
            "-0.220509, -0.0754863, 0.0826084, 0.303582", \
            "-0.381004, -0.231598, -0.0767147, 0.118098", \
            "-0.530094, -0.381266, -0.226288, -0.0452019" \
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
            "0.0988754, -0.0361324, -0.138893, -0.215577", \
            "0.282809, 0.145695, 0.0394689, -0.0413373", \
            "0.428609, 0.290822, 0.178058, 0.0930547", \
            "0.566706, 0.433102, 0.316727, 0.225682" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.51413, 0.861186, 1.43538, 2.1246");
        }
      }
    }
  }
}
