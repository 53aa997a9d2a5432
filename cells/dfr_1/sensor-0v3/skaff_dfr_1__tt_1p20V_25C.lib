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
            "0.189619, 0.318735, 0.400117, 0.532837, 0.75346, 1.1204, 1.73244", \
            "0.223484, 0.352585, 0.434307, 0.566587, 0.78595, 1.15227, 1.76459", \
            "0.251776, 0.381316, 0.463238, 0.596008, 0.815741, 1.18221, 1.79859", \
            "0.293327, 0.422878, 0.50453, 0.63727, 0.858453, 1.22666, 1.83354", \
            "0.350599, 0.48032, 0.562042, 0.694601, 0.915995, 1.28435, 1.89449", \
            "0.422434, 0.551594, 0.633196, 0.765586, 0.98632, 1.35306, 1.96245", \
            "0.500794, 0.628324, 0.709436, 0.841856, 1.06111, 1.42677, 2.03946" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034498, 0.19408, 0.30645, 0.49469, 0.81054, 1.33937, 2.2212", \
            "0.03517, 0.19428, 0.30641, 0.49461, 0.81068, 1.33921, 2.2213", \
            "0.03516, 0.19431, 0.30657, 0.49475, 0.8106, 1.33949, 2.221", \
            "0.03575, 0.19446, 0.30674, 0.49475, 0.81088, 1.33944, 2.2211", \
            "0.03842, 0.19481, 0.3067, 0.49494, 0.8106, 1.33961, 2.2212", \
            "0.04574, 0.1947, 0.30729, 0.49493, 0.81098, 1.3401, 2.2217", \
            "0.05891, 0.19767, 0.30757, 0.4968, 0.8125, 1.3404, 2.2216" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157244, 0.268316, 0.318277, 0.387364, 0.489437, 0.648225, 0.905238", \
            "0.190413, 0.301645, 0.351266, 0.419773, 0.520766, 0.678254, 0.935567", \
            "0.217566, 0.328978, 0.378989, 0.448246, 0.549699, 0.707187, 0.9623", \
            "0.257909, 0.3685, 0.418461, 0.487449, 0.589861, 0.748849, 0.999363", \
            "0.313449, 0.422871, 0.472901, 0.542069, 0.644382, 0.80387, 1.05998", \
            "0.384914, 0.492306, 0.542346, 0.611414, 0.713827, 0.872614, 1.12843", \
            "0.458604, 0.570695, 0.620936, 0.690204, 0.791716, 0.950004, 1.20732" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03975, 0.13421, 0.1769, 0.24293, 0.3558, 0.5523, 0.89", \
            "0.0397, 0.13417, 0.17712, 0.243, 0.3562, 0.5521, 0.89", \
            "0.03983, 0.13418, 0.17698, 0.24298, 0.3564, 0.5513, 0.8897", \
            "0.03959, 0.1341, 0.17702, 0.2437, 0.356, 0.552, 0.8889", \
            "0.04218, 0.13341, 0.1766, 0.2428, 0.3572, 0.5514, 0.89", \
            "0.0479, 0.1342, 0.1775, 0.2451, 0.3578, 0.5521, 0.8909", \
            "0.0631, 0.1356, 0.1782, 0.2454, 0.3609, 0.5535, 0.8919" \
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
            "0.342134, 0.457921, 0.502621, 0.564517, 0.659247, 0.815231, 1.06664", \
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
            "0.0809, 0.1515, 0.1815, 0.2365, 0.3452, 0.5432, 0.8843", \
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
            "0.0298625, 0.0301775, 0.0302643, 0.0301839, 0.0304272, 0.0304278, 0.0304951", \
            "0.0294722, 0.0296713, 0.029848, 0.0299561, 0.0299112, 0.030213, 0.0305323", \
            "0.029449, 0.0297502, 0.0298999, 0.0297765, 0.0294695, 0.0292733, 0.0307206", \
            "0.0296442, 0.0299252, 0.030103, 0.0302967, 0.0299866, 0.0301912, 0.0294221", \
            "0.0303239, 0.0307368, 0.0307742, 0.0308915, 0.0311324, 0.0303398, 0.0299283", \
            "0.0324729, 0.0322686, 0.0324078, 0.0325693, 0.03259, 0.032275, 0.0325787", \
            "0.0355092, 0.0359037, 0.0360857, 0.036057, 0.0360884, 0.0363086, 0.0359883" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0265432, 0.0269542, 0.0270274, 0.0269737, 0.0268809, 0.0272448, 0.0272226", \
            "0.0261452, 0.0264411, 0.0264572, 0.0266638, 0.0262646, 0.026824, 0.0267695", \
            "0.0260449, 0.0263904, 0.0264572, 0.0263659, 0.0257683, 0.0258222, 0.0267269", \
            "0.0260976, 0.02641, 0.0264928, 0.0265799, 0.026452, 0.0259328, 0.0255709", \
            "0.0265836, 0.0268616, 0.0269654, 0.0269367, 0.0272863, 0.026725, 0.0268232", \
            "0.028004, 0.0283829, 0.0286959, 0.0276997, 0.0283536, 0.0280359, 0.0284143", \
            "0.0313882, 0.0315832, 0.0320348, 0.0315268, 0.031871, 0.0319687, 0.0321569" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00333096;
      rise_capacitance : 0.00331951;
      fall_capacitance : 0.00334241;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.15509, 0.303554, 0.429771, 0.517372");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.343131, 0.438819, 0.656183, 0.923779");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.011894, 0.0115068, 0.0114276, 0.0115104, 0.0120145, 0.0133767, 0.0166297");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0154485, 0.0151217, 0.0150347, 0.0151273, 0.0156909, 0.0170517, 0.0204036");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00494066;
      rise_capacitance : 0.00622532;
      fall_capacitance : 0.003656;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0458318, 0.226379, 0.342447, 0.414489", \
            "-0.083899, 0.0991491, 0.210815, 0.259649", \
            "-0.157696, 0.0334681, 0.169763, 0.21306", \
            "-0.211224, -0.0179266, 0.147744, 0.221509" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.232039, 0.451366, 0.783571, 1.22302", \
            "0.0876658, 0.313799, 0.636957, 1.01512", \
            "0.0500254, 0.271155, 0.586979, 0.972615", \
            "0.0621225, 0.290326, 0.600176, 0.991851" \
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
            "0.0276347, 0.190436, 0.498199, 0.986734", \
            "0.140474, 0.127425, 0.272338, 0.501714", \
            "0.20838, 0.13188, 0.201988, 0.410069", \
            "0.260036, 0.163268, 0.200134, 0.380321" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0281198, -0.17967, -0.300844, -0.456491", \
            "0.00662586, -0.166724, -0.312278, -0.50411", \
            "0.00813651, -0.192615, -0.367673, -0.58362", \
            "-0.0133107, -0.229634, -0.4519, -0.690936" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00793335;
      rise_capacitance : 0.00748514;
      fall_capacitance : 0.00838155;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0156213, 0.104437, 0.253958, 0.617497", \
            "-0.174051, -0.056538, 0.0571726, 0.274375", \
            "-0.269034, -0.152548, -0.0482061, 0.0803228", \
            "-0.345108, -0.230349, -0.125996, -0.0216303" \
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
            "0.0605945, -0.0356211, -0.0868851, -0.100643", \
            "0.200269, 0.100925, 0.0471886, 0.0334094", \
            "0.288975, 0.187684, 0.131114, 0.11694", \
            "0.361843, 0.260695, 0.202035, 0.185328" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.271957, 0.67361, 1.1016, 1.63256");
        }
      }
    }
  }
}
