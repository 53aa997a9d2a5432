/* skaff_dfrs_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=52d2c92286e21569 figures=dd4b1bf919ab4925 */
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
  cell (skaff_dfrs_1) {
    area : 76.2048;
    cell_leakage_power : 391.704;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 373.703;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 305.943;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 373.035;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 396.845;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 331.023;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 263.263;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 330.355;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 354.165;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 478.368;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 402.542;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 469.62;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 493.43;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 431.694;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 431.357;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 430.403;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 402.717;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 380.039;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 367.881;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 408.679;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 409.016;
    }
    ff (IQ,IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : "H";
      clear_preset_var2 : "L";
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
            "0.189227, 0.318003, 0.398842, 0.531478, 0.751976, 1.11897, 1.73056", \
            "0.222786, 0.351607, 0.432478, 0.565196, 0.785859, 1.15308, 1.76463", \
            "0.250843, 0.379685, 0.460553, 0.593283, 0.814016, 1.18137, 1.79297", \
            "0.292397, 0.421262, 0.502116, 0.634823, 0.855531, 1.22286, 1.83448", \
            "0.349065, 0.47799, 0.558825, 0.691519, 0.912239, 1.27963, 1.89133", \
            "0.420353, 0.549354, 0.630179, 0.762854, 0.98355, 1.35091, 1.9628", \
            "0.498034, 0.627117, 0.707933, 0.840577, 1.06125, 1.42857, 2.04049" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333667, 0.192514, 0.305083, 0.493518, 0.810099, 1.33845, 2.21996", \
            "0.0333654, 0.19251, 0.305082, 0.493524, 0.810101, 1.33845, 2.21997", \
            "0.0333515, 0.192513, 0.305088, 0.493518, 0.81009, 1.33845, 2.21997", \
            "0.0333592, 0.192527, 0.30509, 0.493527, 0.810102, 1.33844, 2.21996", \
            "0.0333978, 0.192537, 0.305091, 0.493523, 0.8101, 1.33845, 2.21997", \
            "0.033535, 0.192588, 0.30513, 0.493545, 0.810111, 1.33846, 2.21998", \
            "0.033821, 0.192677, 0.30518, 0.493565, 0.810119, 1.33847, 2.22" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151896, 0.256872, 0.305792, 0.373162, 0.474197, 0.632262, 0.889467", \
            "0.184795, 0.289678, 0.338619, 0.406064, 0.507236, 0.665492, 0.922653", \
            "0.211842, 0.316389, 0.365298, 0.432742, 0.533985, 0.692371, 0.949578", \
            "0.252314, 0.356331, 0.405164, 0.47256, 0.573774, 0.732144, 0.989348", \
            "0.308111, 0.411376, 0.460093, 0.527424, 0.628619, 0.786983, 1.04423", \
            "0.379207, 0.481974, 0.530518, 0.597758, 0.698906, 0.857249, 1.11455", \
            "0.457345, 0.562417, 0.610898, 0.67813, 0.779335, 0.93772, 1.19503" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0357041, 0.127808, 0.171311, 0.238221, 0.352021, 0.549228, 0.887185", \
            "0.0356428, 0.12775, 0.171262, 0.238189, 0.352018, 0.549199, 0.887172", \
            "0.035431, 0.127539, 0.171102, 0.238064, 0.351952, 0.549196, 0.887156", \
            "0.0353327, 0.127193, 0.170811, 0.237902, 0.351846, 0.549137, 0.887169", \
            "0.0354895, 0.12667, 0.17039, 0.23763, 0.351715, 0.549103, 0.887148", \
            "0.037107, 0.126144, 0.169895, 0.237274, 0.35155, 0.549014, 0.887167", \
            "0.042905, 0.127185, 0.170354, 0.237553, 0.351824, 0.549256, 0.887321" \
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
            "0.323648, 0.441104, 0.485269, 0.547167, 0.643686, 0.798513, 1.05406", \
            "0.349644, 0.467111, 0.511309, 0.573292, 0.670514, 0.825617, 1.08137", \
            "0.378116, 0.495554, 0.539759, 0.601754, 0.6994, 0.854539, 1.11029", \
            "0.437426, 0.554838, 0.599044, 0.661054, 0.758106, 0.913288, 1.16905", \
            "0.5533, 0.671362, 0.715522, 0.777515, 0.873036, 1.02746, 1.28317", \
            "0.730716, 0.858843, 0.90361, 0.966069, 1.06197, 1.21653, 1.47222", \
            "0.982802, 1.12537, 1.17107, 1.23417, 1.33036, 1.48507, 1.74104" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0773723, 0.161504, 0.192476, 0.2442, 0.347982, 0.54316, 0.883452", \
            "0.0773758, 0.161524, 0.192481, 0.244202, 0.347963, 0.543127, 0.883447", \
            "0.0773802, 0.161575, 0.192536, 0.24421, 0.347962, 0.543144, 0.883459", \
            "0.0774602, 0.1619, 0.192803, 0.244376, 0.348027, 0.543183, 0.88347", \
            "0.083045, 0.163759, 0.193815, 0.244904, 0.34822, 0.543227, 0.883489", \
            "0.107217, 0.176123, 0.202011, 0.249234, 0.350396, 0.544304, 0.883853", \
            "0.141092, 0.197014, 0.21515, 0.255649, 0.353386, 0.545968, 0.885361" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.357833, 0.501748, 0.583299, 0.715435, 0.935809, 1.30272, 1.91429", \
            "0.391526, 0.535472, 0.617056, 0.749276, 0.969833, 1.33697, 1.94855", \
            "0.426381, 0.570331, 0.651921, 0.784148, 1.00473, 1.37192, 1.9835", \
            "0.496546, 0.640498, 0.722087, 0.854321, 1.07492, 1.44214, 2.05372", \
            "0.622064, 0.766077, 0.847639, 0.979862, 1.20047, 1.56775, 2.17939", \
            "0.809435, 0.954372, 1.03585, 1.16803, 1.38863, 1.75592, 2.36767", \
            "1.07447, 1.22167, 1.303, 1.43508, 1.65564, 2.02293, 2.63474" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0435325, 0.204294, 0.311844, 0.495511, 0.810303, 1.33892, 2.22046", \
            "0.0435326, 0.204295, 0.311848, 0.495509, 0.810309, 1.33892, 2.22046", \
            "0.0435336, 0.204293, 0.311848, 0.495509, 0.810309, 1.33892, 2.22046", \
            "0.0435542, 0.204304, 0.311855, 0.495512, 0.810297, 1.33891, 2.22046", \
            "0.043857, 0.204426, 0.311921, 0.495538, 0.810314, 1.33892, 2.22045", \
            "0.045426, 0.205014, 0.31218, 0.495615, 0.810324, 1.33892, 2.22048", \
            "0.048914, 0.206385, 0.312713, 0.495736, 0.810327, 1.33892, 2.22046" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313959, 0.0316868, 0.0317836, 0.0318642, 0.0319507, 0.0320656, 0.032135", \
            "0.0309978, 0.0312901, 0.0313841, 0.0314782, 0.0315631, 0.0316143, 0.0316789", \
            "0.0309386, 0.0312319, 0.0313257, 0.0314227, 0.0315162, 0.0315974, 0.0316584", \
            "0.0311164, 0.0314073, 0.0314975, 0.0315906, 0.0316756, 0.0317712, 0.0318358", \
            "0.0317985, 0.0320851, 0.0321708, 0.0322603, 0.0323473, 0.0324465, 0.0325111", \
            "0.0334947, 0.0337741, 0.0338538, 0.033936, 0.0340182, 0.0340827, 0.0341532", \
            "0.0372465, 0.0375139, 0.0375875, 0.0376629, 0.0377453, 0.0378265, 0.0379643" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0302304, 0.0305794, 0.0306303, 0.0306489, 0.0306732, 0.0307438, 0.0307703", \
            "0.0297947, 0.0301397, 0.0301879, 0.0302194, 0.0302394, 0.0302346, 0.0302573", \
            "0.0296427, 0.0299847, 0.0300368, 0.0300758, 0.0301065, 0.0301394, 0.0301575", \
            "0.0296614, 0.0299917, 0.0300469, 0.0300888, 0.0301238, 0.0301604, 0.0301782", \
            "0.0301133, 0.0304207, 0.0304811, 0.0305276, 0.030565, 0.0305984, 0.0306278", \
            "0.0315365, 0.0317949, 0.0318605, 0.0319131, 0.0319544, 0.0319893, 0.0320031", \
            "0.0350615, 0.0352224, 0.0352892, 0.0353467, 0.0353927, 0.035432, 0.0354438" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00242905;
      rise_capacitance : 0.00245445;
      fall_capacitance : 0.00240364;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.155517, 0.304541, 0.43144, 0.51385");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.349329, 0.437186, 0.654146, 0.919666");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0122327, 0.011855, 0.0117541, 0.011834, 0.0123436, 0.0137845, 0.0172008");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0154416, 0.0151014, 0.0150139, 0.0151077, 0.0156285, 0.0170545, 0.0204109");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.002127;
      rise_capacitance : 0.00273188;
      fall_capacitance : 0.00152213;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.058558, 0.246137, 0.39209, 0.512872", \
            "-0.0725544, 0.116181, 0.259177, 0.365097", \
            "-0.145991, 0.0478953, 0.209974, 0.312856", \
            "-0.201398, -0.00369937, 0.181119, 0.309676" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.231907, 0.431216, 0.701177, 1.0401", \
            "0.0814028, 0.289431, 0.548654, 0.853159", \
            "0.0462021, 0.25556, 0.514037, 0.824539", \
            "0.0586949, 0.27657, 0.547843, 0.874772" \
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
            "0.0180312, 0.0992785, 0.302755, 0.648596", \
            "0.128539, 0.0615812, 0.126792, 0.295929", \
            "0.197166, 0.0887617, 0.0891582, 0.200977", \
            "0.252362, 0.123255, 0.0814744, 0.155698" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0290331, -0.170422, -0.274685, -0.3902", \
            "0.00607288, -0.158591, -0.279682, -0.416472", \
            "0.00838514, -0.184552, -0.339817, -0.50205", \
            "-0.0112456, -0.221692, -0.430129, -0.622695" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00556308;
      rise_capacitance : 0.005315;
      fall_capacitance : 0.00581117;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0116001, 0.109059, 0.256316, 0.572903", \
            "-0.169128, -0.0507531, 0.0698111, 0.233234", \
            "-0.264263, -0.147712, -0.0349199, 0.100013", \
            "-0.340231, -0.227131, -0.117694, 0.00773691" \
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
            "0.0595414, -0.0377989, -0.100575, -0.143552", \
            "0.198519, 0.097675, 0.0327119, -0.0106089", \
            "0.287008, 0.185225, 0.117099, 0.0719816", \
            "0.359563, 0.258489, 0.18787, 0.141847" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.289402, 0.575696, 0.879317, 1.24931");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00144729;
      rise_capacitance : 0.00144865;
      fall_capacitance : 0.00144593;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.247108, 0.419834, 0.550227, 0.677305", \
            "0.0995978, 0.272286, 0.402709, 0.527784", \
            "0.0325553, 0.204649, 0.333243, 0.456901", \
            "0.00245863, 0.174654, 0.30336, 0.426019" \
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
            "-0.0845749, -0.255539, -0.379311, -0.490687", \
            "0.0326655, -0.136032, -0.256765, -0.366809", \
            "0.0970895, -0.0706714, -0.188607, -0.295657", \
            "0.141647, -0.0256995, -0.142635, -0.245964" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.297149, 0.582915, 0.900683, 1.26177");
        }
      }
    }
  }
}
