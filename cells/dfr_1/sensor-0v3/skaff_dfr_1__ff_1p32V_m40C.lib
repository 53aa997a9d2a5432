/* skaff_dfr_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=dc04729eebbe8b9d code=d6875cf41cf869e3 lef=6e89b8a48c36597b models=e96709918b854933 netlist=274a30dbadb53e67 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=4c718ec923dd7c7c figures=44b17972cfc157c8 */
library (skaff_sg13g2_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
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
    cell_leakage_power : 720.667;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 723.394;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 662.094;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 772.011;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 772.877;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 709.681;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 532.712;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 759.164;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 758.298;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 774.341;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 791.056;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 810.487;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 581.892;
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
            "0.12577, 0.209755, 0.261654, 0.345477, 0.484935, 0.716978, 1.10353", \
            "0.154822, 0.238837, 0.290743, 0.374598, 0.514143, 0.746333, 1.13289", \
            "0.174764, 0.258797, 0.310697, 0.394545, 0.534089, 0.766293, 1.15285", \
            "0.201994, 0.286047, 0.337934, 0.42177, 0.561307, 0.793529, 1.18009", \
            "0.236317, 0.320404, 0.372286, 0.456111, 0.595634, 0.827839, 1.21445", \
            "0.273476, 0.357578, 0.409458, 0.493257, 0.632767, 0.864951, 1.25164", \
            "0.300697, 0.384735, 0.436624, 0.520404, 0.659884, 0.892041, 1.27876" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230939, 0.125013, 0.196293, 0.316083, 0.51747, 0.854838, 1.41755", \
            "0.0230936, 0.125013, 0.196296, 0.316081, 0.517471, 0.854832, 1.41755", \
            "0.0230947, 0.125011, 0.196297, 0.31608, 0.517467, 0.854842, 1.41755", \
            "0.023109, 0.125019, 0.196295, 0.316082, 0.517471, 0.85484, 1.41755", \
            "0.023136, 0.125041, 0.196316, 0.316095, 0.51747, 0.854834, 1.41756", \
            "0.02321, 0.125084, 0.196338, 0.316105, 0.517466, 0.854842, 1.41756", \
            "0.023516, 0.125132, 0.196379, 0.316131, 0.517454, 0.854825, 1.41754" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102125, 0.173373, 0.205949, 0.251523, 0.319291, 0.42487, 0.596523", \
            "0.130383, 0.201435, 0.234005, 0.2796, 0.347441, 0.453155, 0.624809", \
            "0.149757, 0.220509, 0.253042, 0.298614, 0.366445, 0.472152, 0.643805", \
            "0.176467, 0.246769, 0.27925, 0.324805, 0.392627, 0.498339, 0.669994", \
            "0.210588, 0.280355, 0.312737, 0.358238, 0.426037, 0.531737, 0.703429", \
            "0.248098, 0.318132, 0.350423, 0.395906, 0.463724, 0.569438, 0.741148", \
            "0.276367, 0.349487, 0.381915, 0.427566, 0.495542, 0.601354, 0.773142" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246002, 0.0871327, 0.116924, 0.162769, 0.240993, 0.375795, 0.607412", \
            "0.0244738, 0.0870208, 0.116839, 0.162716, 0.240974, 0.375782, 0.607401", \
            "0.0244259, 0.0868273, 0.116691, 0.162618, 0.240918, 0.37574, 0.607388", \
            "0.0244222, 0.0865735, 0.116495, 0.162495, 0.240869, 0.375742, 0.607402", \
            "0.0249756, 0.0862043, 0.116182, 0.162312, 0.240759, 0.375728, 0.607396", \
            "0.027372, 0.086305, 0.116151, 0.162327, 0.240853, 0.375786, 0.607466", \
            "0.03261, 0.088466, 0.117565, 0.1633, 0.241623, 0.37632, 0.607798" \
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
            "0.2111, 0.290828, 0.319741, 0.360665, 0.424042, 0.526798, 0.697408", \
            "0.241502, 0.321201, 0.350136, 0.391097, 0.454558, 0.557465, 0.728073", \
            "0.27445, 0.354114, 0.383058, 0.424032, 0.48751, 0.590436, 0.761051", \
            "0.341793, 0.421406, 0.450347, 0.491332, 0.554829, 0.657785, 0.828403", \
            "0.461595, 0.54573, 0.574753, 0.615746, 0.679212, 0.782121, 0.952708", \
            "0.640506, 0.734936, 0.764803, 0.806438, 0.870307, 0.973416, 1.14414", \
            "0.919956, 1.0239, 1.05447, 1.09661, 1.16074, 1.2638, 1.43436" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054964, 0.0981017, 0.11948, 0.15824, 0.233854, 0.370151, 0.60455", \
            "0.0549577, 0.0981137, 0.119472, 0.158216, 0.233861, 0.370139, 0.604553", \
            "0.0549529, 0.0982174, 0.119542, 0.158253, 0.233882, 0.37015, 0.604552", \
            "0.0554083, 0.0987037, 0.119852, 0.158407, 0.233921, 0.370178, 0.604552", \
            "0.0677422, 0.10448, 0.123219, 0.15997, 0.234584, 0.37037, 0.604605", \
            "0.087786, 0.115073, 0.12977, 0.163505, 0.236584, 0.371568, 0.605244", \
            "0.109722, 0.128054, 0.137217, 0.167222, 0.238473, 0.372477, 0.605763" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036291, 0.0365719, 0.0366858, 0.0367974, 0.0369028, 0.0369725, 0.0370423", \
            "0.035944, 0.0362278, 0.0363399, 0.0364593, 0.0365688, 0.0366767, 0.0367439", \
            "0.0362353, 0.0365189, 0.0366294, 0.0367432, 0.0368578, 0.0369775, 0.0370461", \
            "0.0372354, 0.0375168, 0.0376227, 0.0377336, 0.0378396, 0.0379634, 0.0380002", \
            "0.0397385, 0.0400139, 0.0401129, 0.0402169, 0.0403155, 0.0404393, 0.0404616", \
            "0.0452946, 0.0455562, 0.0456487, 0.0457463, 0.0458494, 0.0459177, 0.0459968", \
            "0.0570075, 0.0572427, 0.0573302, 0.0574195, 0.0575007, 0.0575783, 0.0577062" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0325582, 0.032781, 0.0328313, 0.0328633, 0.0328893, 0.0328918, 0.0329131", \
            "0.0320675, 0.0322835, 0.0323361, 0.0323789, 0.032416, 0.0324419, 0.0324575", \
            "0.0321983, 0.0324026, 0.0324592, 0.0325039, 0.0325422, 0.0325888, 0.0326076", \
            "0.0329743, 0.0331534, 0.0332148, 0.033264, 0.0333047, 0.0333475, 0.0333669", \
            "0.0352207, 0.0353394, 0.0354055, 0.0354596, 0.0355061, 0.0355457, 0.0355719", \
            "0.0406116, 0.0405925, 0.0406564, 0.0407138, 0.0407628, 0.0408044, 0.0408318", \
            "0.0524547, 0.0521772, 0.0522249, 0.0522761, 0.0523231, 0.0523671, 0.0524002" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00264091;
      rise_capacitance : 0.00268702;
      fall_capacitance : 0.0025948;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0972924, 0.208673, 0.264974, 0.277872");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.218409, 0.318442, 0.489952, 0.713288");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0149557, 0.0145771, 0.0147659, 0.0155838, 0.0177988, 0.0229451, 0.03409");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0189201, 0.0186476, 0.0189072, 0.0198216, 0.0221249, 0.0273392, 0.0385997");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00244234;
      rise_capacitance : 0.00297072;
      fall_capacitance : 0.00191396;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0252874, 0.143856, 0.173758, 0.150011", \
            "-0.0623978, 0.0702884, 0.0930037, 0.0546612", \
            "-0.0990459, 0.0508006, 0.0906368, 0.0393677", \
            "-0.10896, 0.0500702, 0.11508, 0.0798879" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.143115, 0.356063, 0.621889, 0.998456", \
            "0.0513236, 0.265849, 0.508972, 0.82658", \
            "0.0503317, 0.261105, 0.512024, 0.836497", \
            "0.0877926, 0.302368, 0.56925, 0.913504" \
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
            "0.0195708, 0.153155, 0.398578, 0.811157", \
            "0.0973889, 0.0930539, 0.222922, 0.469308", \
            "0.133163, 0.0897772, 0.189336, 0.413371", \
            "0.150073, 0.0902808, 0.17322, 0.403907" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0191069, -0.139837, -0.24927, -0.405757", \
            "-0.00375745, -0.153458, -0.286771, -0.474149", \
            "-0.0171367, -0.197002, -0.35204, -0.561758", \
            "-0.0554899, -0.260597, -0.444847, -0.672847" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00734517;
      rise_capacitance : 0.00741414;
      fall_capacitance : 0.00727621;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00880483, 0.0811578, 0.209044, 0.490601", \
            "-0.119258, -0.0361089, 0.0266593, 0.152905", \
            "-0.168202, -0.087528, -0.0307799, 0.0200199", \
            "-0.192654, -0.113673, -0.05869, -0.0193522" \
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
            "0.0371153, -0.0200677, -0.0241464, 0.0148298", \
            "0.134567, 0.0728234, 0.0670652, 0.10596", \
            "0.180189, 0.117893, 0.109344, 0.148306", \
            "0.2044, 0.143748, 0.131752, 0.170693" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.173551, 0.519623, 0.857059, 1.31493");
        }
      }
    }
  }
}
