/* skaff_sdfr_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=fa3557a1460a23df figures=afd8bb846970a285 */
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
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 1520.91;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 1246.6;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 1080.06;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 1049.79;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 1216.33;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 1133.93;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 1103.77;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 1268.55;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 1298.71;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 1530.19;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 1500.03;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 1379.38;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 1409.54;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 1447.8;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 1325.4;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 1355.67;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 1478.07;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 1554.79;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 1637.42;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 1607.15;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 1524.52;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 1691.29;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 1661.13;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 1576.75;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 1606.91;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 1838.39;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 1808.23;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 1687.58;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 1717.74;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 1756;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 1633.6;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 1663.87;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 1786.27;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 1474.39;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 1723.19;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 1692.92;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 1444.12;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 1498.1;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 1528.26;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 1775.3;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 1745.14;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 1853.86;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 1884.02;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 1335.87;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 1305.71;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 1251.73;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 1801.64;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 1831.9;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 1282;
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
            "0.30573, 0.50787, 0.636214, 0.843972, 1.1901, 1.76644, 2.72697", \
            "0.340895, 0.543137, 0.671582, 0.879591, 1.22615, 1.80295, 2.76348", \
            "0.375188, 0.57744, 0.705868, 0.913844, 1.26036, 1.83697, 2.7975", \
            "0.432745, 0.635022, 0.763451, 0.971441, 1.31802, 1.895, 2.85557", \
            "0.516235, 0.718538, 0.846944, 1.05491, 1.40146, 1.97841, 2.93912", \
            "0.628964, 0.831334, 0.95972, 1.16765, 1.51419, 2.09115, 3.05219", \
            "0.768729, 0.971204, 1.09959, 1.30748, 1.65399, 2.2309, 3.19207" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0545137, 0.302974, 0.477122, 0.769287, 1.25902, 2.07918, 3.44692", \
            "0.0545153, 0.302965, 0.477119, 0.769287, 1.259, 2.07918, 3.44694", \
            "0.0545243, 0.302975, 0.47711, 0.769296, 1.25902, 2.07919, 3.44695", \
            "0.0545276, 0.302978, 0.477126, 0.769306, 1.25902, 2.07917, 3.44694", \
            "0.054559, 0.30297, 0.477137, 0.769289, 1.25903, 2.07919, 3.44695", \
            "0.054648, 0.303005, 0.477143, 0.769311, 1.25903, 2.07919, 3.44696", \
            "0.054924, 0.303064, 0.477176, 0.769334, 1.25903, 2.07916, 3.44695" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.253012, 0.433336, 0.51509, 0.627605, 0.795491, 1.05824, 1.48731", \
            "0.28789, 0.468302, 0.550149, 0.66291, 0.831184, 1.09421, 1.52328", \
            "0.321156, 0.501402, 0.583237, 0.69597, 0.864212, 1.12703, 1.55609", \
            "0.376624, 0.556271, 0.638059, 0.750799, 0.919121, 1.1823, 1.61141", \
            "0.457886, 0.636438, 0.718109, 0.830779, 0.99905, 1.26219, 1.69133", \
            "0.568571, 0.745251, 0.826696, 0.939277, 1.10753, 1.3707, 1.79994", \
            "0.707374, 0.88244, 0.963491, 1.07592, 1.24415, 1.50731, 1.93658" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0653139, 0.218482, 0.288833, 0.396897, 0.583326, 0.908825, 1.46943", \
            "0.0653278, 0.218497, 0.288828, 0.396906, 0.58333, 0.908845, 1.46942", \
            "0.0652199, 0.218414, 0.288783, 0.396884, 0.583336, 0.908842, 1.46943", \
            "0.0647612, 0.218064, 0.288534, 0.396729, 0.583241, 0.908769, 1.46942", \
            "0.064384, 0.217427, 0.288046, 0.39641, 0.583094, 0.908746, 1.4694", \
            "0.064289, 0.216261, 0.287175, 0.395942, 0.582922, 0.908723, 1.46947", \
            "0.06744, 0.214899, 0.286091, 0.395313, 0.582684, 0.90866, 1.46946" \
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
            "0.563335, 0.747538, 0.819066, 0.920002, 1.07709, 1.33462, 1.76189", \
            "0.593764, 0.778087, 0.849742, 0.951023, 1.10873, 1.36578, 1.79305", \
            "0.628254, 0.812562, 0.88424, 0.985554, 1.14333, 1.40048, 1.82774", \
            "0.700788, 0.885054, 0.956755, 1.0581, 1.21593, 1.47316, 1.9004", \
            "0.850145, 1.03432, 1.10603, 1.20742, 1.36531, 1.62261, 2.04988", \
            "1.14688, 1.33098, 1.40257, 1.50394, 1.66187, 1.91928, 2.34673", \
            "1.63814, 1.84076, 1.91373, 2.01601, 2.17442, 2.43178, 2.85903" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126467, 0.249812, 0.300904, 0.390014, 0.568349, 0.896672, 1.46365", \
            "0.126477, 0.249788, 0.300862, 0.389969, 0.568323, 0.896679, 1.46364", \
            "0.126484, 0.249792, 0.300838, 0.38998, 0.568317, 0.896647, 1.46363", \
            "0.126503, 0.249853, 0.300843, 0.38997, 0.568319, 0.896655, 1.46366", \
            "0.126573, 0.25019, 0.301111, 0.390042, 0.568307, 0.89669, 1.46363", \
            "0.132493, 0.252254, 0.301849, 0.39027, 0.568412, 0.896726, 1.46368", \
            "0.183903, 0.281819, 0.321094, 0.399922, 0.572803, 0.898434, 1.46413" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245029, 0.0247383, 0.0248066, 0.0248778, 0.0249804, 0.0250666, 0.0251165", \
            "0.0242741, 0.024511, 0.0245878, 0.0246664, 0.0247338, 0.0248093, 0.0248613", \
            "0.0241582, 0.0243943, 0.0244686, 0.0245397, 0.0246125, 0.0246729, 0.024726", \
            "0.0241417, 0.0243758, 0.0244487, 0.0245241, 0.0245946, 0.0246582, 0.0247156", \
            "0.0243382, 0.0245677, 0.0246371, 0.0247088, 0.0247845, 0.0248341, 0.0249185", \
            "0.0249613, 0.0251841, 0.0252489, 0.0253159, 0.0253825, 0.0254634, 0.0254948", \
            "0.0264264, 0.0266407, 0.0266984, 0.0267601, 0.0268149, 0.0269077, 0.026924" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218299, 0.0221003, 0.0221329, 0.0221565, 0.0222046, 0.0222424, 0.0222596", \
            "0.021588, 0.0218578, 0.0218989, 0.02193, 0.0219545, 0.0219715, 0.02199", \
            "0.0214318, 0.0216988, 0.0217382, 0.0217629, 0.0217868, 0.0217945, 0.021811", \
            "0.0213199, 0.021581, 0.0216227, 0.021655, 0.021681, 0.0217066, 0.0217224", \
            "0.0213673, 0.021616, 0.0216604, 0.0216956, 0.0217246, 0.0217579, 0.0217909", \
            "0.021782, 0.022008, 0.0220564, 0.0220954, 0.0221268, 0.0221533, 0.0221684", \
            "0.0230092, 0.0231923, 0.0232441, 0.0232875, 0.0233225, 0.023352, 0.0233538" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0022581;
      rise_capacitance : 0.00226756;
      fall_capacitance : 0.00224864;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.2639, 0.417939, 0.637378, 0.816985");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.618777, 0.647862, 0.90149, 1.23973");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00970406, 0.00948651, 0.00936575, 0.00930528, 0.00941337, 0.0098884, 0.0111422");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0123816, 0.0121362, 0.012039, 0.0119703, 0.0120575, 0.0124864, 0.0136468");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00189305;
      rise_capacitance : 0.00202811;
      fall_capacitance : 0.00175799;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.278877, 0.460797, 0.758407, 1.05685", \
            "0.0938426, 0.279069, 0.584017, 0.865182", \
            "-0.028961, 0.151811, 0.469133, 0.75174", \
            "-0.140213, 0.0358814, 0.364378, 0.676906" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.50898, 0.72035, 1.08992, 1.69434", \
            "0.308693, 0.520318, 0.895723, 1.47133", \
            "0.213433, 0.420004, 0.796593, 1.36071", \
            "0.182874, 0.384636, 0.752776, 1.30706" \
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
            "-0.0108096, 0.172781, 0.525956, 1.11978", \
            "0.0977553, 0.0946978, 0.313755, 0.689044", \
            "0.193442, 0.090057, 0.160448, 0.436729", \
            "0.288833, 0.157348, 0.0905262, 0.279409" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.152945, -0.362965, -0.622701, -0.924039", \
            "-0.0891922, -0.290395, -0.565343, -0.880724", \
            "-0.0734791, -0.270276, -0.574388, -0.911349", \
            "-0.0794858, -0.271527, -0.606462, -0.980901" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00178868;
      rise_capacitance : 0.00181452;
      fall_capacitance : 0.00176283;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.287674, 0.464124, 0.762285, 1.06128", \
            "0.103144, 0.282467, 0.58689, 0.869067", \
            "-0.0203041, 0.155101, 0.471082, 0.756651", \
            "-0.131598, 0.0382378, 0.367039, 0.68324" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.497405, 0.717023, 1.08798, 1.69434", \
            "0.297532, 0.515788, 0.894287, 1.47133", \
            "0.20189, 0.416713, 0.794644, 1.36071", \
            "0.172104, 0.379923, 0.750116, 1.30706" \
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
            "-0.0177543, 0.170784, 0.524987, 1.11978", \
            "0.0912446, 0.0901673, 0.310882, 0.687101", \
            "0.184785, 0.0851209, 0.15655, 0.434273", \
            "0.280218, 0.154991, 0.0852057, 0.276243" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.141371, -0.359637, -0.619793, -0.922564", \
            "-0.0789613, -0.286997, -0.56247, -0.878781", \
            "-0.0633794, -0.266986, -0.572439, -0.911349", \
            "-0.0687162, -0.26917, -0.603802, -0.980901" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00341239;
      rise_capacitance : 0.00343141;
      fall_capacitance : 0.00339336;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.323786, 0.512707, 0.647904, 0.774996", \
            "0.139417, 0.328904, 0.464793, 0.59125", \
            "0.0143236, 0.201171, 0.336589, 0.464445", \
            "-0.0971351, 0.0877233, 0.220724, 0.347579" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.591854, 0.807534, 1.00365, 1.22508", \
            "0.392401, 0.60753, 0.803791, 1.02449", \
            "0.29423, 0.510499, 0.704982, 0.926082", \
            "0.262568, 0.476538, 0.672969, 0.889069" \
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
            "-0.0524781, -0.237847, -0.364859, -0.476909", \
            "0.0568314, -0.127297, -0.259383, -0.379486", \
            "0.150158, -0.0300541, -0.161164, -0.282737", \
            "0.241447, 0.0654461, -0.0664292, -0.186082" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.236282, -0.450814, -0.648873, -0.866488", \
            "-0.17011, -0.384403, -0.579708, -0.797184", \
            "-0.152834, -0.367353, -0.562693, -0.778751", \
            "-0.159181, -0.370498, -0.563898, -0.781404" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00710904;
      rise_capacitance : 0.00721204;
      fall_capacitance : 0.00700605;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00909871, 0.128701, 0.302822, 0.623001", \
            "-0.221457, -0.0754432, 0.0827012, 0.303718", \
            "-0.381009, -0.231558, -0.0766339, 0.118218", \
            "-0.530072, -0.381211, -0.2262, -0.0450804" \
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
            "0.0989175, -0.0361934, -0.139005, -0.215714", \
            "0.282843, 0.146799, 0.0393957, -0.0414422", \
            "0.428622, 0.290791, 0.177991, 0.0929567", \
            "0.566688, 0.433053, 0.316648, 0.225577" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.481966, 0.861362, 1.43751, 2.12796");
        }
      }
    }
  }
}
