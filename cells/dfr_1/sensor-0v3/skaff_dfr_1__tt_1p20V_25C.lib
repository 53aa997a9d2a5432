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
            "0.189626, 0.318745, 0.400117, 0.532837, 0.75347, 1.12041, 1.73244", \
            "0.223494, 0.352595, 0.434317, 0.566587, 0.78595, 1.15228, 1.76459", \
            "0.251786, 0.381326, 0.463248, 0.596018, 0.815751, 1.18222, 1.79859", \
            "0.293347, 0.422888, 0.50454, 0.63729, 0.858463, 1.22668, 1.83354", \
            "0.350619, 0.48034, 0.562062, 0.694621, 0.916015, 1.28437, 1.89449", \
            "0.422884, 0.551614, 0.633226, 0.765626, 0.98635, 1.35316, 1.96245", \
            "0.500834, 0.628364, 0.709486, 0.841956, 1.06111, 1.42677, 2.03956" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034498, 0.19408, 0.30645, 0.49469, 0.81054, 1.33937, 2.2212", \
            "0.03517, 0.19428, 0.30641, 0.49461, 0.81067, 1.33921, 2.2213", \
            "0.03516, 0.1943, 0.30657, 0.49476, 0.81061, 1.33949, 2.221", \
            "0.03574, 0.19446, 0.30673, 0.49475, 0.81087, 1.33944, 2.2211", \
            "0.03841, 0.19481, 0.3067, 0.49494, 0.8106, 1.33961, 2.2212", \
            "0.04596, 0.19468, 0.30729, 0.49493, 0.81098, 1.3401, 2.2216", \
            "0.05887, 0.19768, 0.30754, 0.4969, 0.8125, 1.3403, 2.2216" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157254, 0.268326, 0.318287, 0.387374, 0.489437, 0.648225, 0.905238", \
            "0.190423, 0.301645, 0.351276, 0.419783, 0.520766, 0.678154, 0.935467", \
            "0.217576, 0.328988, 0.378989, 0.448256, 0.549699, 0.707187, 0.9623", \
            "0.257919, 0.36851, 0.418471, 0.487449, 0.589861, 0.750049, 0.999363", \
            "0.313469, 0.422891, 0.473001, 0.542069, 0.644382, 0.80387, 1.06008", \
            "0.384914, 0.492306, 0.542446, 0.611414, 0.713827, 0.872614, 1.12843", \
            "0.458704, 0.570795, 0.621036, 0.690204, 0.791816, 0.950104, 1.20732" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03975, 0.13422, 0.1769, 0.24293, 0.3558, 0.5523, 0.89", \
            "0.03971, 0.13416, 0.17712, 0.243, 0.3562, 0.5521, 0.8901", \
            "0.03983, 0.13418, 0.17698, 0.24299, 0.3564, 0.5513, 0.8897", \
            "0.03958, 0.1341, 0.17703, 0.2436, 0.3561, 0.5527, 0.8889", \
            "0.04218, 0.13341, 0.1766, 0.2428, 0.3572, 0.5514, 0.89", \
            "0.0478, 0.1342, 0.1775, 0.245, 0.3578, 0.5521, 0.8909", \
            "0.0631, 0.1355, 0.1783, 0.2453, 0.3608, 0.5534, 0.8919" \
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
            "0.342134, 0.457921, 0.502621, 0.564517, 0.659347, 0.815231, 1.06664", \
            "0.373307, 0.490205, 0.533905, 0.595301, 0.690231, 0.843315, 1.09692", \
            "0.407335, 0.524332, 0.568232, 0.629728, 0.724958, 0.876942, 1.12845", \
            "0.478246, 0.595243, 0.639043, 0.700939, 0.796069, 0.949453, 1.20426", \
            "0.620324, 0.737621, 0.781721, 0.843917, 0.938747, 1.09313, 1.34664", \
            "0.862724, 0.990221, 1.03552, 1.09802, 1.19295, 1.34733, 1.59364", \
            "1.21652, 1.36212, 1.40972, 1.47472, 1.56995, 1.71633, 1.96264" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0809, 0.1515, 0.1815, 0.2365, 0.3452, 0.543, 0.8843", \
            "0.081, 0.1516, 0.1818, 0.237, 0.3451, 0.5434, 0.8849", \
            "0.081, 0.1516, 0.1821, 0.237, 0.3453, 0.5425, 0.8846", \
            "0.0814, 0.1523, 0.1821, 0.2371, 0.3461, 0.5438, 0.884", \
            "0.0837, 0.154, 0.184, 0.2382, 0.3465, 0.5438, 0.8852", \
            "0.1109, 0.1673, 0.1933, 0.243, 0.3509, 0.5463, 0.886", \
            "0.1485, 0.192, 0.2076, 0.2559, 0.3571, 0.548, 0.888" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298556, 0.0301761, 0.0302627, 0.0301827, 0.030426, 0.0304386, 0.0304795", \
            "0.0294707, 0.02967, 0.0298465, 0.0299549, 0.02991, 0.0302118, 0.0305131", \
            "0.0294476, 0.0297487, 0.0298983, 0.029774, 0.0294671, 0.0292721, 0.0307194", \
            "0.0296427, 0.0299239, 0.0300886, 0.0302955, 0.029929, 0.0301888, 0.0293573", \
            "0.0303225, 0.0307356, 0.0307732, 0.0308902, 0.0311312, 0.0303386, 0.0299259", \
            "0.0324549, 0.0322671, 0.0324064, 0.0325679, 0.0325888, 0.0322738, 0.0325775", \
            "0.0355084, 0.0359019, 0.0360838, 0.0360557, 0.0360872, 0.0363074, 0.0359859" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026541, 0.026952, 0.0270252, 0.0269714, 0.0268787, 0.0272428, 0.0272207", \
            "0.026143, 0.026439, 0.0264551, 0.0266617, 0.0262626, 0.0268372, 0.0267955", \
            "0.0260428, 0.0263883, 0.0264551, 0.0263636, 0.0257665, 0.0258201, 0.0266686", \
            "0.0260955, 0.0264078, 0.0264907, 0.0265777, 0.02645, 0.0262788, 0.0255694", \
            "0.0265815, 0.0268594, 0.0269631, 0.0269345, 0.0272838, 0.0267224, 0.0268208", \
            "0.0280018, 0.0283801, 0.028696, 0.0276969, 0.0283514, 0.0280343, 0.028412", \
            "0.0313858, 0.0315811, 0.0320326, 0.0315237, 0.031869, 0.0319658, 0.0321548" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00332863;
      rise_capacitance : 0.00331951;
      fall_capacitance : 0.00333774;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.155095, 0.303564, 0.429943, 0.517383");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.343143, 0.438834, 0.656445, 0.923799");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0118938, 0.011505, 0.0114258, 0.0115086, 0.0120127, 0.0133746, 0.0166277");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.015453, 0.0151262, 0.0150392, 0.0151318, 0.0156953, 0.0170562, 0.0204081");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00494227;
      rise_capacitance : 0.00622713;
      fall_capacitance : 0.00365741;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0458337, 0.226384, 0.342452, 0.415661", \
            "-0.083897, 0.0991576, 0.210826, 0.25966", \
            "-0.157617, 0.0336364, 0.16864, 0.213286", \
            "-0.211214, -0.0179116, 0.147763, 0.221529" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.232047, 0.451375, 0.78358, 1.22303", \
            "0.0876733, 0.313812, 0.636974, 1.01514", \
            "0.048524, 0.2714, 0.587297, 0.971132", \
            "0.0621386, 0.290347, 0.5983, 0.99188" \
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
            "0.0276352, 0.190437, 0.4982, 0.986735", \
            "0.140474, 0.127422, 0.271368, 0.50171", \
            "0.208321, 0.131764, 0.201865, 0.409955", \
            "0.260026, 0.163256, 0.20012, 0.380309" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0282751, -0.179675, -0.300188, -0.456496", \
            "0.00662134, -0.166734, -0.31229, -0.504123", \
            "0.00799852, -0.192834, -0.367937, -0.583912", \
            "-0.0133257, -0.229653, -0.451923, -0.690962" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00789809;
      rise_capacitance : 0.00741463;
      fall_capacitance : 0.00838155;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0156215, 0.10444, 0.253962, 0.617503", \
            "-0.174052, -0.0565329, 0.0571809, 0.274386", \
            "-0.269, -0.152439, -0.0493826, 0.0786804", \
            "-0.3451, -0.231935, -0.125981, -0.0216136" \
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
            "0.0605962, -0.0356237, -0.0868886, -0.100647", \
            "0.20027, 0.100921, 0.0471818, 0.0334014", \
            "0.288949, 0.187587, 0.130974, 0.116774", \
            "0.361836, 0.260685, 0.202021, 0.185313" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.271966, 0.673632, 1.10204, 1.63121");
        }
      }
    }
  }
}
