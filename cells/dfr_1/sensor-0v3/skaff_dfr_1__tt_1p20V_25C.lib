/* skaff_dfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: schematic sized for sensor-0v3 (not extracted). */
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
  cell (skaff_dfr_1) {
    area : 58.0608;
    cell_leakage_power : 1702.87;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 182.79;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 5222.39;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 2173.63;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 1136.36;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 211.739;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 194.655;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 2207.37;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 1178.5;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 3585.84;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 1846.57;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 2309.69;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 184.936;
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
            "0.160074, 0.392828, 0.550664, 0.808644, 1.24067, 1.96045, 3.15957", \
            "0.194298, 0.427701, 0.583486, 0.840927, 1.2711, 1.99162, 3.19074", \
            "0.222388, 0.4564, 0.613176, 0.873186, 1.30719, 2.02293, 3.21775", \
            "0.26324, 0.497552, 0.654437, 0.914948, 1.34898, 2.06521, 3.27373", \
            "0.318706, 0.553158, 0.710414, 0.968584, 1.40253, 2.11294, 3.30586", \
            "0.387486, 0.620248, 0.775924, 1.0342, 1.46506, 2.18053, 3.37885", \
            "0.461056, 0.688188, 0.843893, 1.09969, 1.53094, 2.24661, 3.45043" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031646, 0.34395, 0.56461, 0.93056, 1.54334, 2.5655, 4.2685", \
            "0.03177, 0.34397, 0.5646, 0.93062, 1.54341, 2.5652, 4.2677", \
            "0.03193, 0.34407, 0.56456, 0.93055, 1.54358, 2.5651, 4.2684", \
            "0.03239, 0.34413, 0.56462, 0.93071, 1.54366, 2.5654, 4.2682", \
            "0.03385, 0.34437, 0.5648, 0.93094, 1.5438, 2.5655, 4.2684", \
            "0.04297, 0.34501, 0.56487, 0.93111, 1.5436, 2.566, 4.2681", \
            "0.05315, 0.3467, 0.5662, 0.9315, 1.5447, 2.565, 4.2689" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.145436, 0.291965, 0.365325, 0.481229, 0.671945, 0.989603, 1.51807", \
            "0.17852, 0.325749, 0.397409, 0.512253, 0.699468, 1.01893, 1.54739", \
            "0.205507, 0.353506, 0.426536, 0.54424, 0.735955, 1.05191, 1.57418", \
            "0.245357, 0.393167, 0.466376, 0.582651, 0.773066, 1.09022, 1.61479", \
            "0.300096, 0.447615, 0.521135, 0.637109, 0.828524, 1.14148, 1.66365", \
            "0.369406, 0.517095, 0.590115, 0.705889, 0.895904, 1.21096, 1.74043", \
            "0.440666, 0.594555, 0.667674, 0.782449, 0.973564, 1.28772, 1.81569" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03577, 0.17084, 0.25818, 0.4077, 0.6643, 1.0978, 1.8203", \
            "0.0358, 0.17107, 0.25819, 0.4073, 0.6645, 1.0978, 1.8206", \
            "0.0359, 0.17124, 0.25802, 0.4073, 0.6647, 1.0963, 1.8216", \
            "0.03604, 0.17067, 0.2583, 0.4076, 0.6647, 1.0974, 1.8218", \
            "0.03775, 0.1711, 0.2586, 0.4083, 0.665, 1.0983, 1.8199", \
            "0.0426, 0.1741, 0.26, 0.4077, 0.6649, 1.0985, 1.8221", \
            "0.0554, 0.1752, 0.2624, 0.4118, 0.6668, 1.0994, 1.8233" \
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
            "0.241316, 0.378238, 0.4486, 0.563456, 0.751497, 1.0693, 1.59747", \
            "0.274492, 0.411594, 0.481356, 0.594712, 0.781053, 1.10005, 1.62922", \
            "0.309637, 0.446929, 0.516691, 0.630047, 0.819388, 1.13689, 1.66606", \
            "0.380428, 0.518419, 0.588381, 0.701838, 0.892279, 1.20648, 1.73465", \
            "0.511631, 0.650923, 0.721385, 0.834441, 1.02028, 1.33858, 1.85475", \
            "0.709416, 0.856907, 0.924469, 1.03523, 1.22397, 1.54887, 2.07104", \
            "0.997086, 1.15838, 1.23244, 1.3392, 1.54054, 1.84244, 2.35861" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04766, 0.1605, 0.2487, 0.4014, 0.6609, 1.0953, 1.819", \
            "0.04783, 0.1606, 0.2489, 0.4013, 0.6614, 1.0957, 1.819", \
            "0.0479, 0.1612, 0.2489, 0.4018, 0.6611, 1.096, 1.82", \
            "0.0489, 0.1614, 0.2493, 0.4016, 0.6613, 1.096, 1.82", \
            "0.0575, 0.1629, 0.2495, 0.402, 0.6619, 1.096, 1.819", \
            "0.0758, 0.166, 0.251, 0.4037, 0.663, 1.097, 1.82", \
            "0.1044, 0.1758, 0.2565, 0.4058, 0.663, 1.098, 1.821" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148342, 0.0150285, 0.0152379, 0.015373, 0.0152232, 0.0155698, 0.0153164", \
            "0.0147017, 0.0149037, 0.0152141, 0.0149555, 0.0153597, 0.0151399, 0.0151505", \
            "0.014722, 0.0150611, 0.0151067, 0.0151159, 0.015051, 0.0154384, 0.015335", \
            "0.0149215, 0.0152153, 0.0150802, 0.0154996, 0.015096, 0.0149938, 0.0154892", \
            "0.015344, 0.0153594, 0.0154918, 0.0155823, 0.0155112, 0.0146902, 0.0151028", \
            "0.016166, 0.0162675, 0.0163077, 0.0163061, 0.016182, 0.0155591, 0.01646", \
            "0.0177549, 0.0177125, 0.0182068, 0.0178304, 0.0176353, 0.0176171, 0.01844" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014078, 0.0142869, 0.0143853, 0.0142522, 0.0142943, 0.0143008, 0.0142119", \
            "0.013886, 0.0140882, 0.0141213, 0.0142595, 0.0143625, 0.014095, 0.0147246", \
            "0.0138358, 0.014012, 0.0137879, 0.0141786, 0.0140685, 0.0145452, 0.0140624", \
            "0.0138821, 0.013981, 0.0141227, 0.0143274, 0.0143265, 0.0144124, 0.0142452", \
            "0.014078, 0.0140168, 0.0143918, 0.0146481, 0.0138926, 0.0141761, 0.0143292", \
            "0.0146618, 0.0150375, 0.0149368, 0.0150661, 0.01452, 0.0147622, 0.0152068", \
            "0.0165981, 0.0161239, 0.0163398, 0.0166241, 0.0166029, 0.015898, 0.0162487" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00140616;
      rise_capacitance : 0.00139395;
      fall_capacitance : 0.00141837;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0760208, 0.860819, 2.10528, 4.17934");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.134055, 0.860819, 2.10528, 4.17934");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00595254, 0.0058089, 0.00578662, 0.00584567, 0.00606621, 0.00673797, 0.00824664");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00590025, 0.00576311, 0.00572593, 0.00579032, 0.00601887, 0.0066692, 0.00814078");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00326143;
      rise_capacitance : 0.00417833;
      fall_capacitance : 0.00234453;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00855265, 0.157738, 0.199479, 0.178513", \
            "-0.108972, 0.0474401, 0.100721, 0.0685916", \
            "-0.1783, -0.0108459, 0.078319, 0.0573942", \
            "-0.0234588, -0.0579949, 0.0620598, 0.0854567" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.125708, 0.350315, 0.615289, 0.998386", \
            "0.0252116, 0.233569, 0.481865, 0.778981", \
            "0.0157744, 0.215915, 0.453447, 0.7555", \
            "0.0325275, 0.243072, 0.485102, 0.803678" \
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
            "0.0283809, 0.17584, 0.411143, 0.884115", \
            "0.14656, 0.132932, 0.24363, 0.408384", \
            "0.216148, 0.14791, 0.198436, 0.322564", \
            "0.271983, 0.181872, 0.175667, 0.309327" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.026159, -0.175488, -0.301036, -0.469362", \
            "-0.000298094, -0.156815, -0.294123, -0.490476", \
            "-0.00288977, -0.183665, -0.339334, -0.546432", \
            "-0.0297965, -0.225824, -0.417714, -0.634824" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00494181;
      rise_capacitance : 0.00471224;
      fall_capacitance : 0.00517137;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0322199, 0.0693196, 0.172014, 0.465927", \
            "-0.184149, -0.0913569, -0.0162641, 0.0801898", \
            "-0.272519, -0.184192, -0.118426, -0.0516848", \
            "-0.341625, -0.258706, -0.200002, -0.140474" \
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
            "0.0617403, -0.00769482, -0.0212742, 0.0150041", \
            "0.199447, 0.127175, 0.110607, 0.144525", \
            "0.283793, 0.209388, 0.190566, 0.222575", \
            "0.349818, 0.272819, 0.258029, 0.287923" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.169228, 0.860819, 2.10528, 4.17934");
        }
      }
    }
  }
}
