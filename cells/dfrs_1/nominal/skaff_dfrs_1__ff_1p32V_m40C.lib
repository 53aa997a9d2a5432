/* skaff_dfrs_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=90599a26e0a27f35 code=20189e250f0ec5c0 lef=f9267fc29b81d5fd models=e96709918b854933 netlist=a26e878bbfa467f3 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=b0b5ade3a14ae3d4 figures=045142d45c97a026 */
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
  cell (skaff_dfrs_1) {
    area : 170.554;
    cell_leakage_power : 1167.96;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 1002.36;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 880.284;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 1043.13;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 1069.73;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 945.258;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 823.179;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 986.024;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 1012.62;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 1318.53;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 1162.93;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 1325.71;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 1352.3;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 1263.55;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 1261.44;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 1190.59;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 1247.39;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 1394.56;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 1260.3;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 1408.6;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 1410.71;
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
            "0.121573, 0.178261, 0.206964, 0.248304, 0.312208, 0.415399, 0.585461", \
            "0.153477, 0.21018, 0.238886, 0.280234, 0.344157, 0.447396, 0.617564", \
            "0.179174, 0.235811, 0.264508, 0.305852, 0.369775, 0.47302, 0.643221", \
            "0.216667, 0.273098, 0.301768, 0.343097, 0.407013, 0.510251, 0.680437", \
            "0.269562, 0.32551, 0.354139, 0.395455, 0.459373, 0.562621, 0.7328", \
            "0.342922, 0.398099, 0.426605, 0.467851, 0.531737, 0.634981, 0.805177", \
            "0.444351, 0.498958, 0.527212, 0.568267, 0.632043, 0.735241, 0.905396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226792, 0.075708, 0.10603, 0.15511, 0.238927, 0.383409, 0.628812", \
            "0.0226812, 0.0757159, 0.106037, 0.155116, 0.238926, 0.383414, 0.628814", \
            "0.0225692, 0.0756782, 0.106017, 0.155115, 0.23892, 0.383409, 0.628806", \
            "0.0223249, 0.0755631, 0.105949, 0.15507, 0.238907, 0.383408, 0.628816", \
            "0.0218868, 0.0753218, 0.105816, 0.155029, 0.238907, 0.383414, 0.628822", \
            "0.021483, 0.074812, 0.10544, 0.154811, 0.238803, 0.383391, 0.628839", \
            "0.021568, 0.074176, 0.104806, 0.15429, 0.238497, 0.383216, 0.628728" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102675, 0.163321, 0.193818, 0.236963, 0.302486, 0.406792, 0.577778", \
            "0.133819, 0.194393, 0.224902, 0.268063, 0.333612, 0.437968, 0.609054", \
            "0.159074, 0.219352, 0.249847, 0.29301, 0.35857, 0.46294, 0.634052", \
            "0.196468, 0.256405, 0.286877, 0.330055, 0.395638, 0.500026, 0.671157", \
            "0.249861, 0.309733, 0.340187, 0.383365, 0.44898, 0.553389, 0.724537", \
            "0.324567, 0.385461, 0.416027, 0.459328, 0.525081, 0.629573, 0.800724", \
            "0.428464, 0.492706, 0.523615, 0.567297, 0.633447, 0.738183, 0.909442" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218665, 0.0778099, 0.107706, 0.154638, 0.233732, 0.37047, 0.604113", \
            "0.0217873, 0.0778145, 0.107713, 0.154642, 0.233737, 0.370472, 0.604107", \
            "0.0217779, 0.0777266, 0.107645, 0.154591, 0.233712, 0.370459, 0.604112", \
            "0.0221392, 0.0776829, 0.107606, 0.154576, 0.233722, 0.370469, 0.604122", \
            "0.0234337, 0.0778936, 0.107717, 0.154641, 0.233756, 0.370518, 0.604145", \
            "0.026484, 0.079026, 0.108575, 0.155304, 0.234218, 0.370782, 0.604231", \
            "0.031682, 0.082128, 0.110923, 0.157213, 0.23571, 0.37176, 0.60472" \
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
            "0.155779, 0.227354, 0.25874, 0.301956, 0.367019, 0.47014, 0.640663", \
            "0.181734, 0.253264, 0.284641, 0.327383, 0.392482, 0.495655, 0.666283", \
            "0.208237, 0.279657, 0.311022, 0.353349, 0.417785, 0.520982, 0.691643", \
            "0.256574, 0.329361, 0.36055, 0.402735, 0.466259, 0.569068, 0.739714", \
            "0.323389, 0.404471, 0.436292, 0.478688, 0.542369, 0.645168, 0.815734", \
            "0.41005, 0.503621, 0.536356, 0.578999, 0.642556, 0.745284, 0.916032", \
            "0.520552, 0.628742, 0.662419, 0.705297, 0.768674, 0.870948, 1.04116" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328406, 0.0922843, 0.120716, 0.162357, 0.235474, 0.368954, 0.602841", \
            "0.0328326, 0.0923735, 0.120824, 0.162449, 0.235522, 0.368962, 0.602838", \
            "0.0329139, 0.0925738, 0.12104, 0.162637, 0.235621, 0.369, 0.602848", \
            "0.0365349, 0.094553, 0.12227, 0.16324, 0.235882, 0.369068, 0.60285", \
            "0.0460248, 0.101872, 0.128234, 0.167117, 0.237859, 0.369943, 0.603105", \
            "0.061001, 0.114627, 0.137866, 0.172462, 0.24015, 0.371161, 0.604279", \
            "0.082325, 0.134946, 0.152589, 0.180153, 0.243065, 0.371892, 0.604228" \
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
            "0.242829, 0.311742, 0.341469, 0.38257, 0.446126, 0.548426, 0.718137", \
            "0.274424, 0.34334, 0.37307, 0.414014, 0.47759, 0.57994, 0.74977", \
            "0.305117, 0.374029, 0.403758, 0.44454, 0.508011, 0.610366, 0.780202", \
            "0.356496, 0.425414, 0.455136, 0.495914, 0.558731, 0.661092, 0.830948", \
            "0.428554, 0.497844, 0.527545, 0.568297, 0.630863, 0.733019, 0.90285", \
            "0.522233, 0.592345, 0.62199, 0.662678, 0.725203, 0.827341, 0.997164", \
            "0.639829, 0.71236, 0.741995, 0.782584, 0.845025, 0.947105, 1.1169" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034108, 0.0898431, 0.118217, 0.162198, 0.240684, 0.382588, 0.628092", \
            "0.0341019, 0.0898494, 0.118221, 0.162197, 0.240684, 0.382585, 0.628093", \
            "0.0341027, 0.0898572, 0.118231, 0.162205, 0.240686, 0.382591, 0.628089", \
            "0.0341924, 0.0899348, 0.118303, 0.162263, 0.240717, 0.38259, 0.628082", \
            "0.034972, 0.090397, 0.118641, 0.162475, 0.240805, 0.382618, 0.628095", \
            "0.036603, 0.091391, 0.119349, 0.162867, 0.240958, 0.382651, 0.628104", \
            "0.04051, 0.094068, 0.121249, 0.163915, 0.241353, 0.382769, 0.628125" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.057617, 0.0577886, 0.0579163, 0.0580459, 0.0581695, 0.0582487, 0.0583046", \
            "0.0572955, 0.0574677, 0.0575959, 0.0577252, 0.0578419, 0.0579475, 0.0580166", \
            "0.0579471, 0.0581235, 0.0582478, 0.0583752, 0.0584951, 0.058598, 0.0587027", \
            "0.0596947, 0.0598745, 0.0599933, 0.0601165, 0.0602304, 0.0603307, 0.060413", \
            "0.0637093, 0.0638901, 0.0640032, 0.0641202, 0.0642331, 0.0643334, 0.0644275", \
            "0.0724542, 0.0726248, 0.072732, 0.0728424, 0.0729511, 0.0730501, 0.073143", \
            "0.0908999, 0.0910403, 0.091141, 0.0912448, 0.091347, 0.0914433, 0.0915348" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0580086, 0.0585848, 0.0587493, 0.0588804, 0.058988, 0.0590571, 0.059119", \
            "0.0574998, 0.0580568, 0.0582255, 0.0583617, 0.0584656, 0.0585538, 0.0586122", \
            "0.0578598, 0.0583659, 0.0585379, 0.0586834, 0.0588004, 0.058894, 0.058992", \
            "0.0592664, 0.0596726, 0.0598442, 0.0599977, 0.0601232, 0.0602241, 0.0603097", \
            "0.0629902, 0.0632283, 0.06339, 0.0635465, 0.0636821, 0.0637927, 0.0638848", \
            "0.0716512, 0.0716264, 0.0717601, 0.0719068, 0.072046, 0.0721643, 0.072264", \
            "0.0904926, 0.0900774, 0.0901569, 0.0902724, 0.0904005, 0.0905192, 0.0906229" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00390797;
      rise_capacitance : 0.00394474;
      fall_capacitance : 0.00387121;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.115161, 0.271611, 0.409319, 0.563858");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.189262, 0.242875, 0.317509, 0.376803");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.020715, 0.0203092, 0.0207394, 0.0221673, 0.0257596, 0.0339399, 0.0515978");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.026356, 0.0259161, 0.0263088, 0.0277277, 0.0313569, 0.0396093, 0.0573632");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00323699;
      rise_capacitance : 0.00429324;
      fall_capacitance : 0.00218075;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0784847, 0.261277, 0.438479, 0.647354", \
            "-0.0552368, 0.118319, 0.26913, 0.440676", \
            "-0.144411, 0.0351102, 0.179198, 0.330706", \
            "-0.24057, -0.0522997, 0.0947451, 0.239811" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.12795, 0.310748, 0.504238, 0.765534", \
            "0.0213639, 0.208856, 0.386967, 0.573263", \
            "-0.0205294, 0.172462, 0.362818, 0.546577", \
            "-0.0676582, 0.133948, 0.350402, 0.538562" \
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
            "0.0185131, 0.0988659, 0.289774, 0.611625", \
            "0.123066, 0.0690533, 0.111659, 0.219064", \
            "0.198674, 0.112052, 0.117654, 0.180458", \
            "0.285896, 0.176465, 0.156541, 0.19082" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0108568, -0.0139262, 0.0442248, 0.15217", \
            "0.0318473, -0.0600602, -0.0705521, -0.0636816", \
            "0.0666012, -0.0694482, -0.111871, -0.131128", \
            "0.109627, -0.0549339, -0.134077, -0.175216" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00809581;
      rise_capacitance : 0.00736557;
      fall_capacitance : 0.00882606;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0375215, 0.174605, 0.349633, 0.694384", \
            "-0.100262, 0.0222709, 0.162203, 0.356012", \
            "-0.195602, -0.0740354, 0.0598451, 0.237027", \
            "-0.299326, -0.176465, -0.0451012, 0.124079" \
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
            "0.00962485, -0.083976, -0.168445, -0.271107", \
            "0.135346, 0.0352004, -0.0520037, -0.156333", \
            "0.225293, 0.120637, 0.0319648, -0.0741059", \
            "0.326186, 0.217853, 0.12595, 0.0185678" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.146173, 0.360573, 0.503424, 0.643256");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00206752;
      rise_capacitance : 0.00208957;
      fall_capacitance : 0.00204548;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.159252, 0.32262, 0.454569, 0.605147", \
            "0.0418298, 0.203345, 0.331322, 0.477417", \
            "-0.0266723, 0.133219, 0.260297, 0.404021", \
            "-0.0978757, 0.0605777, 0.186519, 0.328629" \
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
            "-0.0782915, -0.23674, -0.358028, -0.490584", \
            "0.0277541, -0.126979, -0.245126, -0.375181", \
            "0.100387, -0.0522792, -0.168487, -0.296086", \
            "0.181813, 0.0297242, -0.0838196, -0.210205" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.196411, 0.375925, 0.518726, 0.645947");
        }
      }
    }
  }
}
