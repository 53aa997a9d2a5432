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
    area : 58.0608;
    cell_leakage_power : 232.036;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 182.79;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 178.528;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 222.154;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 222.491;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 221.437;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 195.358;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 261.118;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 260.781;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 268.487;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 292.318;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 292.781;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 186.189;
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
            "0.285186, 0.524537, 0.682685, 0.941277, 1.3725, 2.09295, 3.29247", \
            "0.32016, 0.560491, 0.717149, 0.975362, 1.40623, 2.12552, 3.32395", \
            "0.353372, 0.593383, 0.750291, 1.00766, 1.43881, 2.15787, 3.35639", \
            "0.409738, 0.650469, 0.807817, 1.067, 1.49828, 2.21738, 3.4173", \
            "0.492093, 0.732564, 0.889802, 1.14816, 1.58283, 2.30655, 3.48767", \
            "0.60408, 0.842951, 0.999139, 1.25816, 1.69163, 2.41374, 3.60607", \
            "0.738864, 0.978405, 1.13457, 1.39333, 1.82232, 2.54314, 3.73576" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04533, 0.3534, 0.57308, 0.93804, 1.551, 2.5725, 4.2757", \
            "0.04555, 0.3533, 0.57318, 0.93797, 1.55102, 2.5722, 4.2759", \
            "0.04616, 0.35345, 0.57327, 0.93791, 1.55105, 2.5728, 4.276", \
            "0.04637, 0.35347, 0.57335, 0.9382, 1.55104, 2.5726, 4.2758", \
            "0.05001, 0.35362, 0.57309, 0.93836, 1.55121, 2.5726, 4.276", \
            "0.05584, 0.35381, 0.57364, 0.93875, 1.5516, 2.5733, 4.2752", \
            "0.06884, 0.3564, 0.5744, 0.9384, 1.5525, 2.5736, 4.2768" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212856, 0.377362, 0.455421, 0.574975, 0.76775, 1.08551, 1.61427", \
            "0.247829, 0.412465, 0.489354, 0.606968, 0.798543, 1.1169, 1.64406", \
            "0.28074, 0.445306, 0.522395, 0.640709, 0.831284, 1.14734, 1.67451", \
            "0.336253, 0.501219, 0.578928, 0.699143, 0.890218, 1.20808, 1.73714", \
            "0.416893, 0.581649, 0.659348, 0.778662, 0.972637, 1.2936, 1.80656", \
            "0.52616, 0.691336, 0.769135, 0.888749, 1.08082, 1.39948, 1.92355", \
            "0.658634, 0.828509, 0.906609, 1.02652, 1.2191, 1.53656, 2.05942" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04582, 0.19067, 0.27489, 0.4209, 0.6735, 1.1038, 1.8239", \
            "0.04618, 0.19103, 0.275, 0.4206, 0.6737, 1.1033, 1.8259", \
            "0.04637, 0.1909, 0.2751, 0.4213, 0.6732, 1.1039, 1.824", \
            "0.04734, 0.19111, 0.2755, 0.4217, 0.6742, 1.1043, 1.824", \
            "0.04906, 0.1921, 0.2758, 0.4214, 0.6739, 1.1046, 1.825", \
            "0.0562, 0.194, 0.2787, 0.4214, 0.6754, 1.1053, 1.825", \
            "0.0749, 0.194, 0.2793, 0.4244, 0.6765, 1.1031, 1.8273" \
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
            "0.346286, 0.512664, 0.586804, 0.702351, 0.893216, 1.20882, 1.73767", \
            "0.379312, 0.54539, 0.618431, 0.732478, 0.923143, 1.24045, 1.7693", \
            "0.413949, 0.580427, 0.653667, 0.768615, 0.95768, 1.27569, 1.80254", \
            "0.485212, 0.65199, 0.725831, 0.840378, 1.03164, 1.34555, 1.8744", \
            "0.625628, 0.793706, 0.867746, 0.982693, 1.17296, 1.48767, 2.01551", \
            "0.86327, 1.03675, 1.11099, 1.22554, 1.4084, 1.74151, 2.25636", \
            "1.20365, 1.39463, 1.47077, 1.57882, 1.76708, 2.09319, 2.59504" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0737, 0.1877, 0.2651, 0.4108, 0.6663, 1.1, 1.823", \
            "0.0738, 0.1879, 0.2653, 0.4113, 0.667, 1.1, 1.824", \
            "0.0741, 0.1881, 0.2653, 0.411, 0.6672, 1.1, 1.824", \
            "0.0752, 0.1888, 0.2658, 0.4116, 0.6675, 1.101, 1.824", \
            "0.0794, 0.1896, 0.267, 0.4119, 0.6676, 1.099, 1.824", \
            "0.0986, 0.1986, 0.2704, 0.4129, 0.669, 1.101, 1.825", \
            "0.1391, 0.2139, 0.2832, 0.4212, 0.67, 1.103, 1.827" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0263921, 0.0266044, 0.0268013, 0.0265497, 0.0267104, 0.0270227, 0.0267224", \
            "0.026189, 0.0263717, 0.0265981, 0.0265588, 0.0269372, 0.0267347, 0.0268664", \
            "0.026077, 0.0261578, 0.0265443, 0.0265864, 0.0265207, 0.0270034, 0.0265303", \
            "0.0260753, 0.0261782, 0.0263767, 0.026516, 0.0258319, 0.0256054, 0.0261343", \
            "0.0263246, 0.026592, 0.0265478, 0.0267822, 0.0266105, 0.0264068, 0.0256193", \
            "0.0271649, 0.0272372, 0.02746, 0.0276143, 0.0276578, 0.0269033, 0.026087", \
            "0.0287225, 0.0288433, 0.0290304, 0.0288915, 0.0292591, 0.0282898, 0.0288295" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0234303, 0.023697, 0.0238133, 0.0235556, 0.0235508, 0.0235365, 0.0235384", \
            "0.0232116, 0.0234224, 0.023392, 0.0235689, 0.0236819, 0.0233627, 0.0236197", \
            "0.0230516, 0.0231516, 0.0232446, 0.0229966, 0.0231548, 0.0236896, 0.0237384", \
            "0.0229633, 0.0231582, 0.0230951, 0.0231577, 0.0227804, 0.0223634, 0.0230901", \
            "0.0230123, 0.0231171, 0.0234121, 0.0233132, 0.0232955, 0.0230586, 0.0225569", \
            "0.0235196, 0.0236096, 0.0235966, 0.02407, 0.023923, 0.024011, 0.0239441", \
            "0.0250013, 0.0248611, 0.0250219, 0.0250911, 0.0249731, 0.0251131, 0.0251912" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00197679;
      rise_capacitance : 0.00197427;
      fall_capacitance : 0.00197932;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.15549, 0.860938, 2.10544, 4.17954");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.225882, 0.860938, 2.10544, 4.17954");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0109268, 0.0107342, 0.0105971, 0.0105589, 0.0106596, 0.0111166, 0.0124751");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0129085, 0.0127233, 0.012645, 0.0125766, 0.0126997, 0.0131746, 0.0144649");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00507798;
      rise_capacitance : 0.00641254;
      fall_capacitance : 0.00374343;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00101667, 0.172025, 0.273328, 0.297182", \
            "-0.163797, 0.00643742, 0.130043, 0.158806", \
            "-0.282099, -0.109722, 0.0447421, 0.102401", \
            "-0.38996, -0.215173, -0.0373348, 0.0673744" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.202629, 0.421985, 0.749523, 1.16906", \
            "0.0319166, 0.254482, 0.571982, 0.952569", \
            "-0.0199113, 0.194725, 0.493175, 0.873283", \
            "-0.0385061, 0.185193, 0.4815, 0.862534" \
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
            "0.0529705, 0.135093, 0.36866, 0.778755", \
            "0.214394, 0.168786, 0.261965, 0.478086", \
            "0.332223, 0.240366, 0.259604, 0.41745", \
            "0.440168, 0.323237, 0.300903, 0.415401" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0386509, -0.224918, -0.40041, -0.617489", \
            "0.028688, -0.157388, -0.334015, -0.568238", \
            "0.0565404, -0.148067, -0.346148, -0.592603", \
            "0.0667479, -0.151533, -0.392261, -0.653417" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00692463;
      rise_capacitance : 0.00646724;
      fall_capacitance : 0.00738201;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0581228, 0.0423532, 0.148436, 0.277394", \
            "-0.290011, -0.171821, -0.0696793, 0.0348791", \
            "-0.440183, -0.33135, -0.23314, -0.140723", \
            "-0.573532, -0.472045, -0.371464, -0.283735" \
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
            "0.145936, 0.0553272, 0.00347917, -0.0139753", \
            "0.322259, 0.231746, 0.175915, 0.15964", \
            "0.459461, 0.369844, 0.311064, 0.290946", \
            "0.589222, 0.503933, 0.446177, 0.417983" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.237579, 0.860938, 2.10544, 4.17954");
        }
      }
    }
  }
}
