/* skaff_dfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: provisional schematic widths. */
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
    cell_leakage_power : 14831.5;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 186.581;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 53776.3;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 22519.6;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 9325.3;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 223.384;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 166.356;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 21335.6;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 9204.04;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 38199.3;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 15605.8;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 7288.69;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 147.414;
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
            "0.159339, 0.385619, 0.538615, 0.789095, 1.20823, 1.90659, 3.0703", \
            "0.193629, 0.420614, 0.57196, 0.82197, 1.24034, 1.93757, 3.09988", \
            "0.221903, 0.449358, 0.601465, 0.853604, 1.27741, 1.97458, 3.12709", \
            "0.263153, 0.490768, 0.643414, 0.895393, 1.31633, 2.01557, 3.17868", \
            "0.319272, 0.546817, 0.698654, 0.951063, 1.36983, 2.06321, 3.21392", \
            "0.389041, 0.614836, 0.767562, 1.01798, 1.43492, 2.12833, 3.29364", \
            "0.465028, 0.685243, 0.835969, 1.08508, 1.50436, 2.19397, 3.35758" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031228, 0.3343, 0.54854, 0.90403, 1.49924, 2.4918, 4.1455", \
            "0.03136, 0.33428, 0.54849, 0.90406, 1.49911, 2.4916, 4.1453", \
            "0.03165, 0.3344, 0.54843, 0.9038, 1.4995, 2.4915, 4.1458", \
            "0.032, 0.33429, 0.5487, 0.90401, 1.49956, 2.4919, 4.1454", \
            "0.03399, 0.33452, 0.54864, 0.90434, 1.49958, 2.4918, 4.1461", \
            "0.0428, 0.33537, 0.54868, 0.90419, 1.4999, 2.4924, 4.1454", \
            "0.05287, 0.33703, 0.55, 0.9049, 1.5, 2.4929, 4.1467" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.144974, 0.290831, 0.363927, 0.47989, 0.670568, 0.987931, 1.5166", \
            "0.178118, 0.324565, 0.39654, 0.511134, 0.698011, 1.01727, 1.54405", \
            "0.205291, 0.352558, 0.425594, 0.542647, 0.733425, 1.04999, 1.57386", \
            "0.245468, 0.392405, 0.465551, 0.581104, 0.772282, 1.08664, 1.61352", \
            "0.300772, 0.44767, 0.520895, 0.636948, 0.827426, 1.14069, 1.66456", \
            "0.371251, 0.518328, 0.591253, 0.706607, 0.897284, 1.21045, 1.73962", \
            "0.444668, 0.597945, 0.67057, 0.785924, 0.976401, 1.29396, 1.81794" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03557, 0.17035, 0.25753, 0.4072, 0.6638, 1.0968, 1.8208", \
            "0.03549, 0.17037, 0.25749, 0.407, 0.6641, 1.0973, 1.8209", \
            "0.03562, 0.17067, 0.25728, 0.4072, 0.6642, 1.0975, 1.8203", \
            "0.03597, 0.17037, 0.2575, 0.4067, 0.6636, 1.0976, 1.8209", \
            "0.03776, 0.171, 0.2584, 0.4075, 0.6646, 1.0966, 1.8203", \
            "0.0426, 0.173, 0.2595, 0.409, 0.6644, 1.0982, 1.8223", \
            "0.0548, 0.1734, 0.2618, 0.4099, 0.6657, 1.0972, 1.8205" \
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
            "0.237434, 0.373732, 0.443923, 0.557724, 0.747777, 1.0637, 1.5924", \
            "0.270697, 0.407185, 0.476876, 0.590077, 0.77833, 1.09595, 1.62465", \
            "0.305645, 0.442443, 0.512134, 0.625535, 0.816288, 1.13131, 1.66001", \
            "0.376456, 0.513554, 0.583745, 0.697546, 0.887499, 1.20192, 1.72962", \
            "0.506972, 0.64487, 0.714862, 0.825863, 1.02172, 1.33304, 1.86674", \
            "0.703311, 0.848009, 0.9179, 1.0282, 1.22795, 1.53638, 2.04908", \
            "0.989388, 1.14099, 1.21928, 1.33638, 1.51263, 1.81605, 2.32876" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04698, 0.1601, 0.2486, 0.4015, 0.6613, 1.095, 1.819", \
            "0.0472, 0.1604, 0.2485, 0.4013, 0.6613, 1.095, 1.817", \
            "0.0475, 0.1608, 0.2485, 0.4013, 0.661, 1.096, 1.818", \
            "0.0489, 0.161, 0.2492, 0.4018, 0.6615, 1.0942, 1.819", \
            "0.0561, 0.1621, 0.2494, 0.4021, 0.6616, 1.096, 1.819", \
            "0.0746, 0.1671, 0.253, 0.4029, 0.6625, 1.097, 1.82", \
            "0.0991, 0.1757, 0.2558, 0.403, 0.664, 1.097, 1.821" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015004, 0.0151627, 0.015285, 0.0153878, 0.0153036, 0.0152887, 0.0151548", \
            "0.0148684, 0.0150745, 0.015458, 0.015098, 0.0156509, 0.0152665, 0.0151602", \
            "0.0148845, 0.0152164, 0.0151899, 0.0152216, 0.0150827, 0.0154231, 0.015138", \
            "0.0150804, 0.015279, 0.01529, 0.0154812, 0.0150179, 0.0151206, 0.0149879", \
            "0.0155143, 0.0155509, 0.0155557, 0.015938, 0.0151942, 0.0151674, 0.0150118", \
            "0.0163408, 0.0162588, 0.016428, 0.0165331, 0.0160832, 0.0164116, 0.016388", \
            "0.0179096, 0.0179271, 0.0179078, 0.0178654, 0.0176849, 0.0172272, 0.0169769" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142253, 0.0144252, 0.0145161, 0.014361, 0.0143779, 0.0143516, 0.0142859", \
            "0.0140308, 0.0142065, 0.0143532, 0.0143597, 0.0145216, 0.0141777, 0.0141123", \
            "0.0139785, 0.0141295, 0.0140347, 0.0141819, 0.0141436, 0.0146626, 0.0140954", \
            "0.0140058, 0.0142114, 0.0141804, 0.0144117, 0.0138192, 0.0142492, 0.0142555", \
            "0.0142173, 0.0143196, 0.0145465, 0.0143747, 0.0142339, 0.0140687, 0.0140687", \
            "0.0148022, 0.0151418, 0.0151804, 0.0148742, 0.0151006, 0.0147456, 0.0153329", \
            "0.0167661, 0.0166781, 0.0166717, 0.0165377, 0.0164492, 0.0165048, 0.016249" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00141571;
      rise_capacitance : 0.00141199;
      fall_capacitance : 0.00141943;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0761642, 0.86082, 2.10528, 4.17934");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.132649, 0.86082, 2.10528, 4.17934");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00600917, 0.00586194, 0.00583928, 0.00589746, 0.00611877, 0.00679379, 0.00831249");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00596725, 0.00582617, 0.00578609, 0.00585036, 0.00607591, 0.00672329, 0.00817868");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00329068;
      rise_capacitance : 0.00421632;
      fall_capacitance : 0.00236504;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00834401, 0.15758, 0.200925, 0.189545", \
            "-0.11026, 0.0462947, 0.101827, 0.0716527", \
            "-0.181274, -0.0143354, 0.075058, 0.0599054", \
            "-0.0356982, -0.0643991, 0.0562848, 0.082503" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123045, 0.346838, 0.610642, 0.989575", \
            "0.0235644, 0.230579, 0.476469, 0.769118", \
            "0.012268, 0.211673, 0.446573, 0.745714", \
            "0.0272495, 0.237227, 0.478109, 0.792078" \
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
            "0.0287031, 0.175127, 0.411097, 0.859994", \
            "0.147434, 0.13223, 0.239787, 0.408307", \
            "0.21837, 0.149537, 0.191435, 0.314834", \
            "0.275173, 0.183793, 0.176187, 0.312764" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0258787, -0.174299, -0.29793, -0.465378", \
            "0.00136372, -0.155073, -0.291507, -0.484911", \
            "-0.000171646, -0.180395, -0.334987, -0.538334", \
            "-0.0231443, -0.219946, -0.410618, -0.625399" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00493298;
      rise_capacitance : 0.0046522;
      fall_capacitance : 0.00521377;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0321309, 0.0699725, 0.172207, 0.463089", \
            "-0.184607, -0.0912783, -0.0151902, 0.0803529", \
            "-0.27482, -0.18586, -0.11792, -0.0492419", \
            "-0.344963, -0.262341, -0.204309, -0.143704" \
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
            "0.0612676, -0.00844674, -0.0228708, 0.0107488", \
            "0.200351, 0.127111, 0.109559, 0.141502", \
            "0.28611, 0.211084, 0.191435, 0.220239", \
            "0.354542, 0.27648, 0.260552, 0.286571" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.166493, 0.86082, 2.10528, 4.17934");
        }
      }
    }
  }
}
