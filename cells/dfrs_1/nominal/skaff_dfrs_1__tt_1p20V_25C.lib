/* skaff_dfrs_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=90599a26e0a27f35 code=20189e250f0ec5c0 lef=f9267fc29b81d5fd models=e96709918b854933 netlist=a26e878bbfa467f3 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=e63516b240c1393e figures=92be20f704ca3aa8 */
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
    area : 170.554;
    cell_leakage_power : 608.43;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 602.353;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 475.559;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 532.285;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 577.256;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 516.472;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 389.679;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 446.405;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 491.375;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 727.867;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 698.746;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 755.443;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 800.413;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 643.012;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 642.194;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 754.184;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 599.488;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 617.89;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 575.973;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 660.597;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 661.414;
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
            "0.182349, 0.266689, 0.309989, 0.373112, 0.472374, 0.634455, 0.902696", \
            "0.216752, 0.301114, 0.344426, 0.407572, 0.506886, 0.669097, 0.937632", \
            "0.249563, 0.333936, 0.377246, 0.44039, 0.539704, 0.701914, 0.970427", \
            "0.301994, 0.386271, 0.429569, 0.492709, 0.592019, 0.754239, 1.0228", \
            "0.376894, 0.460923, 0.504205, 0.567336, 0.666641, 0.828863, 1.09742", \
            "0.479578, 0.562945, 0.606169, 0.669283, 0.768597, 0.930838, 1.1994", \
            "0.617419, 0.699753, 0.742789, 0.805808, 0.905093, 1.06733, 1.33589" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329788, 0.11303, 0.159902, 0.236905, 0.36919, 0.596982, 0.982205", \
            "0.0329944, 0.113032, 0.159902, 0.236915, 0.369195, 0.596988, 0.982193", \
            "0.0329985, 0.113038, 0.159915, 0.236919, 0.369204, 0.596996, 0.982208", \
            "0.0328398, 0.112997, 0.159897, 0.236917, 0.369205, 0.596994, 0.982209", \
            "0.0325076, 0.112913, 0.159861, 0.236914, 0.369206, 0.596992, 0.982213", \
            "0.031995, 0.112591, 0.159703, 0.236874, 0.369215, 0.597022, 0.982226", \
            "0.031688, 0.111868, 0.159179, 0.236567, 0.369115, 0.597002, 0.982251" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.154432, 0.247515, 0.29399, 0.359098, 0.457155, 0.613227, 0.869193", \
            "0.188354, 0.281472, 0.32797, 0.393109, 0.491221, 0.647416, 0.903645", \
            "0.220135, 0.313065, 0.359564, 0.424709, 0.522831, 0.679042, 0.935302", \
            "0.271797, 0.364162, 0.410636, 0.475781, 0.573922, 0.73016, 0.986461", \
            "0.34706, 0.438766, 0.485184, 0.550323, 0.648511, 0.804783, 1.06111", \
            "0.451796, 0.543728, 0.590136, 0.655311, 0.753561, 0.909879, 1.16622", \
            "0.593594, 0.688614, 0.735334, 0.800805, 0.899337, 1.05582, 1.31219" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338384, 0.117548, 0.161189, 0.228811, 0.34297, 0.541574, 0.882199", \
            "0.0338283, 0.117594, 0.161227, 0.228826, 0.342981, 0.541574, 0.882211", \
            "0.0336659, 0.117548, 0.161194, 0.228807, 0.34296, 0.541565, 0.882198", \
            "0.0335994, 0.117359, 0.161042, 0.228703, 0.342905, 0.541553, 0.8822", \
            "0.0343188, 0.117168, 0.160874, 0.228596, 0.342889, 0.541581, 0.882224", \
            "0.03722, 0.117611, 0.161135, 0.228779, 0.342993, 0.541652, 0.882244", \
            "0.043676, 0.120186, 0.163077, 0.230256, 0.344008, 0.542226, 0.882473" \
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
            "0.246379, 0.357687, 0.405489, 0.472856, 0.570426, 0.724742, 0.979995", \
            "0.273888, 0.385169, 0.432968, 0.499792, 0.597417, 0.751853, 1.00738", \
            "0.302144, 0.413362, 0.461143, 0.527523, 0.625177, 0.779642, 1.0352", \
            "0.359389, 0.470383, 0.518123, 0.582112, 0.679825, 0.834335, 1.08996", \
            "0.458592, 0.574769, 0.622302, 0.685637, 0.780671, 0.934623, 1.19026", \
            "0.592509, 0.726627, 0.775568, 0.839469, 0.934827, 1.08914, 1.34476", \
            "0.762507, 0.923782, 0.974606, 1.03916, 1.13451, 1.28838, 1.54412" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0495942, 0.140965, 0.18291, 0.242295, 0.34649, 0.539564, 0.880331", \
            "0.0495858, 0.141002, 0.182957, 0.24234, 0.346503, 0.539571, 0.880325", \
            "0.0495876, 0.141112, 0.183097, 0.242463, 0.346581, 0.539583, 0.880329", \
            "0.0498344, 0.141469, 0.183484, 0.242792, 0.346764, 0.539637, 0.880346", \
            "0.057669, 0.146462, 0.186862, 0.244401, 0.347306, 0.539773, 0.880356", \
            "0.07566, 0.16139, 0.198931, 0.252158, 0.351466, 0.541817, 0.881322", \
            "0.10445, 0.189258, 0.220145, 0.263902, 0.355768, 0.54345, 0.882795" \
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
            "0.374961, 0.47833, 0.523809, 0.588222, 0.687235, 0.848376, 1.1163", \
            "0.408622, 0.512001, 0.55749, 0.621835, 0.720897, 0.882157, 1.1503", \
            "0.442369, 0.545744, 0.591232, 0.655339, 0.754408, 0.915689, 1.18387", \
            "0.507606, 0.610971, 0.656457, 0.720048, 0.819124, 0.980412, 1.24862", \
            "0.613424, 0.716845, 0.76231, 0.825298, 0.923552, 1.08485, 1.35308", \
            "0.76049, 0.86478, 0.91019, 0.973121, 1.07117, 1.23237, 1.50062", \
            "0.952505, 1.05884, 1.10416, 1.16697, 1.26495, 1.42613, 1.69437" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479643, 0.13431, 0.178416, 0.247948, 0.372421, 0.596442, 0.981623", \
            "0.0479663, 0.13431, 0.178419, 0.247946, 0.372424, 0.596446, 0.981636", \
            "0.0479558, 0.134313, 0.178416, 0.247951, 0.372413, 0.596449, 0.981634", \
            "0.0479605, 0.134329, 0.178435, 0.247962, 0.372436, 0.596448, 0.981637", \
            "0.048237, 0.134487, 0.178574, 0.248065, 0.372475, 0.596456, 0.981638", \
            "0.049695, 0.135336, 0.179167, 0.248399, 0.372608, 0.596495, 0.981638", \
            "0.05296, 0.137308, 0.180506, 0.249097, 0.372842, 0.596538, 0.98165" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046972, 0.0472902, 0.0474124, 0.0475311, 0.0476375, 0.0476987, 0.047818", \
            "0.0464557, 0.0467794, 0.0469002, 0.0470188, 0.0471273, 0.0472126, 0.0472934", \
            "0.046469, 0.0467916, 0.0469102, 0.047026, 0.0471284, 0.0472184, 0.0472861", \
            "0.0469179, 0.0472396, 0.0473535, 0.0474657, 0.0475673, 0.0476609, 0.0477406", \
            "0.0481318, 0.0484497, 0.0485575, 0.0486631, 0.0487631, 0.0488507, 0.0489256", \
            "0.0508564, 0.0511662, 0.0512679, 0.0513678, 0.0514631, 0.0515483, 0.0516208", \
            "0.0567395, 0.0570347, 0.0571315, 0.0572263, 0.0573167, 0.0573995, 0.0574732" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0473691, 0.0479668, 0.0481074, 0.0482171, 0.0483061, 0.0483494, 0.0484739", \
            "0.0468118, 0.047408, 0.0475473, 0.0476573, 0.0477467, 0.047813, 0.0478826", \
            "0.0466628, 0.0472417, 0.0473824, 0.0474951, 0.0475811, 0.0476548, 0.0477109", \
            "0.0467973, 0.0473294, 0.0474745, 0.0475957, 0.0476928, 0.047776, 0.0478524", \
            "0.0476366, 0.0480863, 0.0482336, 0.0483633, 0.048471, 0.0485573, 0.0486344", \
            "0.0500151, 0.0503395, 0.050481, 0.0506159, 0.0507328, 0.050829, 0.0509105", \
            "0.0556856, 0.0558353, 0.0559588, 0.0560892, 0.0562113, 0.0563151, 0.056404" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00359848;
      rise_capacitance : 0.00363594;
      fall_capacitance : 0.00356101;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.179793, 0.370861, 0.56063, 0.759805");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.300172, 0.361065, 0.495742, 0.622864");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0169898, 0.0164826, 0.0163998, 0.0166318, 0.0175504, 0.0199161, 0.0253602");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0214491, 0.0209386, 0.0208007, 0.0209611, 0.0217958, 0.0240793, 0.0294552");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00280899;
      rise_capacitance : 0.00359251;
      fall_capacitance : 0.00202547;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.122794, 0.328755, 0.571127, 0.85054", \
            "-0.0546161, 0.147593, 0.367365, 0.616751", \
            "-0.181377, 0.0259414, 0.240791, 0.468395", \
            "-0.311989, -0.0998604, 0.122398, 0.346503" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.207187, 0.406805, 0.676799, 1.01111", \
            "0.0556811, 0.259551, 0.517017, 0.801524", \
            "-0.00267454, 0.198552, 0.462275, 0.750217", \
            "-0.056927, 0.147779, 0.432105, 0.732295" \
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
            "0.0259511, 0.112402, 0.342068, 0.727997", \
            "0.162722, 0.0828542, 0.111273, 0.226929", \
            "0.267057, 0.146669, 0.113928, 0.146694", \
            "0.379619, 0.240759, 0.167799, 0.154144" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0186442, -0.0606668, -0.0135889, 0.0844099", \
            "0.0378159, -0.0897479, -0.127428, -0.125185", \
            "0.077338, -0.0887087, -0.190611, -0.238016", \
            "0.126489, -0.0559818, -0.222382, -0.311163" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00770709;
      rise_capacitance : 0.0071112;
      fall_capacitance : 0.00830299;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0553366, 0.216284, 0.432334, 0.818166", \
            "-0.124008, 0.024439, 0.209056, 0.458125", \
            "-0.258489, -0.109579, 0.0642967, 0.293933", \
            "-0.398942, -0.249298, -0.0800084, 0.140354" \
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
            "0.0194594, -0.105267, -0.221778, -0.359756", \
            "0.183905, 0.0548646, -0.0643513, -0.20537", \
            "0.309896, 0.175199, 0.0533664, -0.0881579", \
            "0.445317, 0.306939, 0.182431, 0.03929" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.234549, 0.507543, 0.726742, 0.942394");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.0019423;
      rise_capacitance : 0.00196032;
      fall_capacitance : 0.00192429;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.249524, 0.454315, 0.646043, 0.862194", \
            "0.0885511, 0.292205, 0.48115, 0.691706", \
            "-0.0100185, 0.192845, 0.379218, 0.586939", \
            "-0.103302, 0.0965435, 0.280909, 0.484917" \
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
            "-0.121101, -0.323422, -0.504885, -0.701621", \
            "0.0180938, -0.18118, -0.359945, -0.552255", \
            "0.118954, -0.0801495, -0.254634, -0.446028", \
            "0.226968, 0.0294112, -0.144346, -0.331778" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.306522, 0.524337, 0.758754, 0.983624");
        }
      }
    }
  }
}
