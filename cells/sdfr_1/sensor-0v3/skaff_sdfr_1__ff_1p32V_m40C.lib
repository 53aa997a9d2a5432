/* skaff_sdfr_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=f1158ed45f4a11d9 figures=f583041c096b6b99 */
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
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 747.563;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 786.726;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 679.69;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 678.816;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 785.86;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 675.859;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 675.761;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 737.159;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 737.249;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 786.732;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 786.642;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 785.678;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 785.776;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 835.343;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 788.733;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 789.607;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 836.209;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 773.013;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 550.309;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 549.435;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 772.147;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 546.478;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 546.38;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 723.446;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 723.536;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 773.019;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 772.929;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 771.965;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 772.063;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 821.63;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 775.02;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 775.894;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 822.496;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 791.937;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 854.388;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 853.522;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 791.063;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 788.008;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 788.106;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 804.911;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 804.821;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 824.252;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 824.342;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 595.657;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 595.56;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 598.614;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 872.952;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 873.819;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 599.488;
    }
    ff (IQ,IQN) {
      next_state : "(SE&SI)|(!SE&D)";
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
            "0.12675, 0.21056, 0.262606, 0.34652, 0.48599, 0.718049, 1.1046", \
            "0.155841, 0.239676, 0.291729, 0.375672, 0.51523, 0.747418, 1.13398", \
            "0.175702, 0.259553, 0.311599, 0.395533, 0.535093, 0.767293, 1.15385", \
            "0.202718, 0.286586, 0.338617, 0.422542, 0.56209, 0.794309, 1.18088", \
            "0.236667, 0.320562, 0.372594, 0.456503, 0.596037, 0.828246, 1.21486", \
            "0.273315, 0.357221, 0.40925, 0.49314, 0.632658, 0.864843, 1.25154", \
            "0.299874, 0.383739, 0.435775, 0.519645, 0.659136, 0.891293, 1.27801" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233137, 0.125262, 0.196596, 0.316464, 0.517686, 0.854975, 1.41769", \
            "0.0233085, 0.12526, 0.196601, 0.316469, 0.517684, 0.854978, 1.41769", \
            "0.0233076, 0.125261, 0.196598, 0.31647, 0.517693, 0.854985, 1.41769", \
            "0.0233157, 0.125259, 0.1966, 0.316466, 0.517693, 0.854986, 1.41769", \
            "0.0233327, 0.12528, 0.196612, 0.31648, 0.51769, 0.854982, 1.4177", \
            "0.023408, 0.125311, 0.196631, 0.316494, 0.517691, 0.854985, 1.4177", \
            "0.023656, 0.125361, 0.196663, 0.316507, 0.517663, 0.854961, 1.41767" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.103204, 0.174336, 0.207104, 0.252825, 0.320813, 0.426501, 0.598186", \
            "0.13139, 0.202283, 0.235038, 0.280775, 0.34884, 0.454662, 0.626346", \
            "0.150709, 0.221299, 0.254017, 0.29973, 0.367783, 0.473599, 0.645287", \
            "0.177238, 0.247369, 0.280034, 0.32573, 0.393773, 0.499593, 0.671284", \
            "0.210969, 0.280499, 0.313058, 0.358697, 0.42672, 0.532529, 0.704253", \
            "0.247827, 0.317382, 0.349826, 0.395435, 0.463473, 0.569298, 0.741041", \
            "0.275109, 0.347211, 0.379734, 0.425471, 0.493662, 0.599589, 0.771406" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249297, 0.0873345, 0.117375, 0.163422, 0.241558, 0.376215, 0.607616", \
            "0.0247693, 0.0871916, 0.117264, 0.163344, 0.241499, 0.376198, 0.607604", \
            "0.0247088, 0.0869926, 0.117105, 0.16325, 0.241452, 0.376182, 0.607602", \
            "0.0246462, 0.0867338, 0.11692, 0.16314, 0.241418, 0.376146, 0.607589", \
            "0.0250709, 0.0863346, 0.116576, 0.162922, 0.241316, 0.376142, 0.60762", \
            "0.027149, 0.086279, 0.116462, 0.16286, 0.241352, 0.376206, 0.607671", \
            "0.032012, 0.088045, 0.117589, 0.163678, 0.242049, 0.376713, 0.607985" \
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
            "0.211481, 0.290667, 0.319772, 0.360803, 0.424229, 0.526997, 0.697613", \
            "0.2419, 0.321065, 0.350194, 0.391264, 0.454772, 0.557696, 0.728306", \
            "0.27487, 0.354015, 0.383152, 0.424234, 0.487763, 0.590704, 0.761318", \
            "0.342327, 0.42138, 0.450504, 0.491594, 0.555135, 0.658109, 0.828728", \
            "0.462418, 0.545819, 0.574989, 0.616072, 0.67958, 0.782504, 0.953091", \
            "0.641411, 0.734963, 0.765005, 0.806745, 0.870667, 0.973802, 1.14453", \
            "0.920825, 1.02388, 1.05464, 1.0969, 1.16108, 1.26416, 1.43473" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0552123, 0.099422, 0.121243, 0.159737, 0.234699, 0.370542, 0.604715", \
            "0.055228, 0.0994327, 0.121234, 0.159717, 0.234691, 0.370544, 0.604708", \
            "0.055233, 0.099493, 0.121266, 0.159739, 0.234677, 0.370524, 0.604713", \
            "0.0555862, 0.0998228, 0.121445, 0.15982, 0.234719, 0.370559, 0.604719", \
            "0.0678355, 0.10565, 0.124836, 0.161339, 0.235317, 0.370744, 0.604748", \
            "0.08778, 0.116996, 0.132148, 0.165326, 0.237559, 0.372079, 0.605432", \
            "0.109659, 0.131214, 0.140647, 0.169564, 0.239648, 0.373023, 0.605977" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0374483, 0.0377251, 0.0378388, 0.0379525, 0.0380512, 0.0381168, 0.0381813", \
            "0.0371275, 0.0374076, 0.0375186, 0.0376363, 0.0377567, 0.0378316, 0.0379", \
            "0.0374154, 0.0376952, 0.0378048, 0.0379209, 0.0380364, 0.038143, 0.0382141", \
            "0.038399, 0.038677, 0.038783, 0.0388934, 0.0390064, 0.0391077, 0.0391511", \
            "0.0408753, 0.0411482, 0.0412481, 0.041353, 0.0414599, 0.0415387, 0.0416124", \
            "0.0463987, 0.0466599, 0.0467522, 0.0468479, 0.046941, 0.0470198, 0.0471622", \
            "0.0580675, 0.0583054, 0.0583915, 0.0584818, 0.058575, 0.0586803, 0.0587593" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0332907, 0.0335062, 0.0335562, 0.0335884, 0.0336124, 0.0336167, 0.0336319", \
            "0.0328175, 0.0330271, 0.0330788, 0.033122, 0.0331594, 0.0331826, 0.0332004", \
            "0.0329582, 0.0331558, 0.0332119, 0.0332573, 0.0332926, 0.0333354, 0.0333555", \
            "0.0337394, 0.0339128, 0.0339745, 0.0340228, 0.0340631, 0.034103, 0.03412", \
            "0.0359801, 0.0360973, 0.0361633, 0.0362183, 0.0362627, 0.0363023, 0.0363322", \
            "0.041342, 0.0413305, 0.0413951, 0.0414531, 0.041502, 0.0415446, 0.0415871", \
            "0.053104, 0.0528511, 0.0529006, 0.0529535, 0.0530023, 0.0530463, 0.0531039" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0026374;
      rise_capacitance : 0.0026826;
      fall_capacitance : 0.00259221;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.100804, 0.206998, 0.26136, 0.272778");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.238356, 0.323247, 0.491299, 0.712942");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.014729, 0.0143845, 0.014592, 0.015427, 0.0176552, 0.0228075, 0.0339393");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0189685, 0.0187215, 0.0189994, 0.0199255, 0.0222275, 0.0274194, 0.0386247");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00230712;
      rise_capacitance : 0.00245046;
      fall_capacitance : 0.00216379;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0912071, 0.225166, 0.275252, 0.261448", \
            "0.000124885, 0.146379, 0.18403, 0.151801", \
            "-0.036426, 0.123772, 0.173341, 0.12629", \
            "-0.0478282, 0.121223, 0.199229, 0.158527" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.190204, 0.39941, 0.683279, 1.08541", \
            "0.0964767, 0.307627, 0.569721, 0.906913", \
            "0.0944765, 0.301425, 0.568952, 0.915583", \
            "0.131158, 0.339946, 0.621547, 0.989259" \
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
            "-0.0040577, 0.142281, 0.406444, 0.848905", \
            "0.0617374, 0.0666188, 0.213253, 0.478499", \
            "0.0945024, 0.0595036, 0.180851, 0.428924", \
            "0.109446, 0.0590978, 0.169806, 0.429185" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0578735, -0.210242, -0.339603, -0.511429", \
            "-0.0406364, -0.207878, -0.360015, -0.56212", \
            "-0.054837, -0.241832, -0.418991, -0.644747", \
            "-0.0959478, -0.296536, -0.505114, -0.748718" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00221824;
      rise_capacitance : 0.00218687;
      fall_capacitance : 0.00224961;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0946208, 0.226779, 0.276666, 0.262662", \
            "0.00340961, 0.147879, 0.185084, 0.153361", \
            "-0.0336604, 0.124896, 0.174769, 0.128224", \
            "-0.044894, 0.122893, 0.201203, 0.161006" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.18659, 0.399007, 0.683279, 1.08541", \
            "0.093192, 0.306877, 0.568667, 0.906913", \
            "0.0907891, 0.3003, 0.568952, 0.915583", \
            "0.128224, 0.339946, 0.621547, 0.989259" \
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
            "-0.00706977, 0.141878, 0.405736, 0.848905", \
            "0.0590001, 0.0651188, 0.212199, 0.478499", \
            "0.0917369, 0.0583792, 0.179423, 0.42699", \
            "0.106512, 0.0574282, 0.169806, 0.429185" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.054259, -0.209435, -0.338895, -0.510216", \
            "-0.0373517, -0.207128, -0.360015, -0.56212", \
            "-0.0520714, -0.241832, -0.417563, -0.644747", \
            "-0.0915465, -0.294866, -0.505114, -0.748718" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00374823;
      rise_capacitance : 0.00379335;
      fall_capacitance : 0.0037031;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.113697, 0.206612, 0.242015, 0.257808", \
            "0.0225705, 0.114129, 0.150308, 0.165843", \
            "-0.0152235, 0.0742985, 0.109072, 0.12629", \
            "-0.0272888, 0.0611163, 0.0946362, 0.11141" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.222534, 0.350202, 0.449211, 0.572104", \
            "0.128776, 0.256628, 0.354746, 0.477872", \
            "0.125819, 0.253076, 0.350438, 0.472573", \
            "0.161967, 0.288188, 0.384733, 0.505698" \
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
            "-0.0259455, -0.116666, -0.147257, -0.153447", \
            "0.0403867, -0.04813, -0.0807575, -0.0925156", \
            "0.0723781, -0.0135816, -0.0462319, -0.0566461", \
            "0.0874399, 0.00233004, -0.0295124, -0.0394963" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0902031, -0.218309, -0.315559, -0.436192", \
            "-0.0718413, -0.198129, -0.294679, -0.413906", \
            "-0.0861798, -0.211474, -0.307592, -0.428078", \
            "-0.12529, -0.249786, -0.347238, -0.466021" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00783988;
      rise_capacitance : 0.00792083;
      fall_capacitance : 0.00775894;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00256887, 0.0827851, 0.214437, 0.498081", \
            "-0.11703, -0.0336192, 0.0322827, 0.175204", \
            "-0.16825, -0.0842401, -0.0251779, 0.0392352", \
            "-0.191604, -0.107517, -0.051399, -0.00514008" \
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
            "0.0363041, -0.0226868, -0.0263339, 0.0115894", \
            "0.137286, 0.0718688, 0.064667, 0.102503", \
            "0.184844, 0.119096, 0.108013, 0.146481", \
            "0.209209, 0.147589, 0.13231, 0.168807" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.178315, 0.51937, 0.856917, 1.31553");
        }
      }
    }
  }
}
