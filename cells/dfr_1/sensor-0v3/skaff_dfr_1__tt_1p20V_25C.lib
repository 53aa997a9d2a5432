/* skaff_dfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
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
    area : 61.6896;
    cell_leakage_power : 307.602;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 267.768;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 263.506;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 296.408;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 296.746;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 306.236;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 309.038;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 335.213;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 334.877;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 322.565;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 346.375;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 356.6;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 255.89;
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
            "0.193651, 0.322678, 0.40397, 0.536908, 0.75733, 1.12426, 1.73606", \
            "0.227656, 0.356882, 0.438414, 0.570602, 0.789765, 1.15634, 1.76954", \
            "0.256931, 0.386527, 0.46829, 0.600968, 0.82032, 1.18603, 1.79829", \
            "0.300571, 0.430067, 0.511589, 0.644057, 0.865319, 1.2338, 1.84101", \
            "0.361259, 0.491035, 0.572367, 0.704925, 0.926217, 1.29436, 1.90311", \
            "0.440746, 0.567262, 0.648714, 0.781262, 1.00179, 1.36859, 1.97907", \
            "0.52382, 0.650936, 0.731678, 0.863986, 1.08452, 1.44891, 2.06258" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034138, 0.19349, 0.30577, 0.49404, 0.81005, 1.33893, 2.2205", \
            "0.03438, 0.19367, 0.30577, 0.49398, 0.80986, 1.33883, 2.2206", \
            "0.03433, 0.1936, 0.30592, 0.4941, 0.81011, 1.33879, 2.2206", \
            "0.03482, 0.19358, 0.30596, 0.49403, 0.81007, 1.33894, 2.2205", \
            "0.03757, 0.19367, 0.30635, 0.49439, 0.81001, 1.33898, 2.2208", \
            "0.04416, 0.19524, 0.30636, 0.49413, 0.81019, 1.3396, 2.2213", \
            "0.05926, 0.19733, 0.30878, 0.4965, 0.8116, 1.3398, 2.2216" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158962, 0.261384, 0.309399, 0.378075, 0.479464, 0.637961, 0.895156", \
            "0.190903, 0.294815, 0.34295, 0.410176, 0.510745, 0.668142, 0.925837", \
            "0.219027, 0.323069, 0.371514, 0.43955, 0.540359, 0.697356, 0.953351", \
            "0.261572, 0.365075, 0.413409, 0.481395, 0.583354, 0.743051, 0.993046", \
            "0.320629, 0.423421, 0.471776, 0.539752, 0.64161, 0.801108, 1.0566", \
            "0.396866, 0.498918, 0.547223, 0.615299, 0.716957, 0.876055, 1.13115", \
            "0.47756, 0.585912, 0.634416, 0.703293, 0.803451, 0.961248, 1.21944" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03598, 0.12772, 0.17191, 0.23954, 0.3541, 0.5511, 0.8895", \
            "0.03586, 0.12768, 0.17195, 0.23963, 0.3536, 0.5508, 0.8895", \
            "0.03599, 0.12752, 0.17182, 0.23956, 0.3538, 0.5511, 0.8896", \
            "0.03571, 0.12758, 0.17169, 0.2392, 0.3539, 0.5512, 0.8884", \
            "0.03904, 0.1277, 0.1709, 0.2393, 0.3545, 0.5506, 0.889", \
            "0.0471, 0.1279, 0.1722, 0.2399, 0.3553, 0.5505, 0.8907", \
            "0.058, 0.1301, 0.1735, 0.2411, 0.3585, 0.5546, 0.8919" \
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
            "0.339832, 0.460718, 0.505078, 0.567218, 0.662743, 0.817885, 1.07016", \
            "0.372338, 0.494384, 0.538043, 0.599484, 0.694309, 0.847451, 1.09852", \
            "0.406962, 0.529009, 0.572768, 0.634408, 0.729433, 0.882176, 1.13325", \
            "0.477952, 0.600199, 0.644058, 0.705898, 0.800924, 0.954566, 1.20934", \
            "0.620374, 0.74262, 0.78678, 0.84892, 0.944145, 1.09809, 1.35216", \
            "0.864676, 0.998122, 1.04338, 1.10532, 1.20035, 1.35709, 1.60116", \
            "1.22138, 1.37553, 1.42319, 1.48713, 1.58305, 1.73009, 1.99816" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0858, 0.1494, 0.1792, 0.234, 0.3437, 0.5422, 0.8836", \
            "0.0859, 0.1496, 0.1792, 0.2343, 0.3442, 0.5421, 0.8842", \
            "0.0858, 0.1499, 0.1795, 0.2348, 0.3442, 0.5422, 0.8846", \
            "0.0861, 0.1501, 0.18, 0.2352, 0.3447, 0.5422, 0.8836", \
            "0.088, 0.1517, 0.1809, 0.2361, 0.3453, 0.5419, 0.8845", \
            "0.1144, 0.1656, 0.1904, 0.2429, 0.3466, 0.5445, 0.886", \
            "0.1605, 0.1893, 0.209, 0.2552, 0.3597, 0.55, 0.885" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0306433, 0.0309682, 0.0310478, 0.0310439, 0.0311556, 0.0311958, 0.0313159", \
            "0.0302678, 0.0304548, 0.0306271, 0.0307636, 0.0307032, 0.030981, 0.0313723", \
            "0.030227, 0.0304939, 0.0306098, 0.0305043, 0.0301931, 0.0300233, 0.0308994", \
            "0.0304078, 0.0306799, 0.0307977, 0.030773, 0.0307846, 0.0309508, 0.0302849", \
            "0.0311028, 0.0313018, 0.0315725, 0.0316119, 0.0318428, 0.0311258, 0.0305487", \
            "0.0328783, 0.0330083, 0.033156, 0.0332284, 0.0332488, 0.0331966, 0.0332435", \
            "0.0364214, 0.0365999, 0.0367829, 0.0367556, 0.0367292, 0.0367442, 0.0368991" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0280778, 0.0281563, 0.0281813, 0.0281964, 0.0280744, 0.0283502, 0.0283808", \
            "0.0273545, 0.0275901, 0.0276393, 0.02783, 0.0273817, 0.0280894, 0.0282892", \
            "0.0271516, 0.027497, 0.027567, 0.0274374, 0.0270709, 0.0268976, 0.0276246", \
            "0.0271303, 0.0274784, 0.0276621, 0.0276138, 0.0273949, 0.0274755, 0.026858", \
            "0.0276095, 0.0278513, 0.0279702, 0.0279196, 0.0282464, 0.0276297, 0.0278269", \
            "0.0289644, 0.0292945, 0.0293445, 0.0285465, 0.0293156, 0.0294239, 0.0295917", \
            "0.0322468, 0.0323542, 0.0327505, 0.0332184, 0.0327987, 0.0328727, 0.0332695" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00327431;
      rise_capacitance : 0.00326056;
      fall_capacitance : 0.00328806;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.102201, 0.860849, 2.10532, 4.17938");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.204605, 0.860849, 2.10532, 4.17938");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0130227, 0.0126391, 0.0125357, 0.0125885, 0.0130598, 0.0143813, 0.017621");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0170018, 0.0166686, 0.0165521, 0.0166043, 0.0171223, 0.0185277, 0.0218388");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00510442;
      rise_capacitance : 0.00642395;
      fall_capacitance : 0.00378489;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0522458, 0.23308, 0.360163, 0.451234", \
            "-0.088064, 0.096475, 0.218769, 0.279596", \
            "-0.169692, 0.0214742, 0.167698, 0.224087", \
            "-0.229288, -0.0382994, 0.13725, 0.223123" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.24171, 0.461369, 0.792647, 1.23725", \
            "0.0940108, 0.318715, 0.647953, 1.03417", \
            "0.0481365, 0.271668, 0.593151, 0.981739", \
            "0.0530094, 0.284506, 0.601367, 1.00613" \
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
            "0.0273385, 0.137935, 0.368161, 0.866979", \
            "0.148289, 0.111038, 0.228906, 0.445386", \
            "0.224571, 0.135551, 0.18347, 0.357151", \
            "0.282925, 0.177106, 0.206042, 0.375651" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0288571, -0.183467, -0.306434, -0.452404", \
            "0.0114992, -0.165423, -0.31609, -0.516324", \
            "0.0168743, -0.187921, -0.370294, -0.593628", \
            "0.000627147, -0.219945, -0.449858, -0.695839" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00700284;
      rise_capacitance : 0.00655385;
      fall_capacitance : 0.00745183;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00771715, 0.110846, 0.254695, 0.664114", \
            "-0.181436, -0.0588252, 0.0591633, 0.223373", \
            "-0.287893, -0.165909, -0.0578597, 0.0569576", \
            "-0.371849, -0.249737, -0.137, -0.0241439" \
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
            "0.0706625, -0.0313947, -0.091519, -0.11554", \
            "0.215983, 0.111708, 0.0478894, 0.0251923", \
            "0.313222, 0.206736, 0.138898, 0.112029", \
            "0.393021, 0.290088, 0.221385, 0.191413" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.273111, 0.860849, 2.10532, 4.17938");
        }
      }
    }
  }
}
