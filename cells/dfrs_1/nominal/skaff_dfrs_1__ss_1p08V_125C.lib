/* skaff_dfrs_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=90599a26e0a27f35 code=20189e250f0ec5c0 lef=f9267fc29b81d5fd models=e96709918b854933 netlist=a26e878bbfa467f3 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=4b29fea34ad9e403 figures=039da854a74d89bc */
library (skaff_sg13g2_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    cell_leakage_power : 3405.02;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 4706.58;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 3521.51;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 3649.66;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 3987.25;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 3780.67;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 2595.59;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 2723.74;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 3061.33;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 3867.67;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 3974.95;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 4103.1;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 4440.69;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 3195.5;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 3122.08;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 3954.7;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 2731.24;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 2548.02;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 2184.89;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 2938.85;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 3012.28;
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
            "0.295055, 0.429223, 0.497631, 0.596684, 0.751802, 1.00553, 1.42598", \
            "0.329953, 0.464154, 0.532586, 0.631694, 0.786958, 1.04094, 1.46161", \
            "0.365688, 0.499912, 0.568349, 0.667463, 0.822741, 1.07676, 1.49746", \
            "0.43309, 0.567322, 0.635754, 0.734864, 0.890139, 1.14414, 1.56482", \
            "0.537849, 0.671845, 0.740255, 0.83936, 0.994642, 1.24867, 1.66942", \
            "0.685662, 0.819124, 0.8875, 0.986604, 1.14189, 1.39592, 1.81669", \
            "0.885838, 1.01797, 1.08622, 1.18528, 1.34056, 1.59464, 2.01542" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0534787, 0.178344, 0.250497, 0.368676, 0.572538, 0.924788, 1.52131", \
            "0.0534734, 0.178346, 0.250505, 0.368682, 0.57254, 0.924781, 1.52131", \
            "0.0535006, 0.178351, 0.250511, 0.368689, 0.572558, 0.92478, 1.52131", \
            "0.0534718, 0.178348, 0.250526, 0.36871, 0.572561, 0.924781, 1.5213", \
            "0.053201, 0.17827, 0.25049, 0.368705, 0.572573, 0.924786, 1.52131", \
            "0.052526, 0.178069, 0.250415, 0.368699, 0.572567, 0.92479, 1.5213", \
            "0.051551, 0.177387, 0.250031, 0.368539, 0.572601, 0.924868, 1.52136" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.245607, 0.39514, 0.47062, 0.57708, 0.738603, 0.998033, 1.42573", \
            "0.280445, 0.430071, 0.505588, 0.612111, 0.773785, 1.03346, 1.46134", \
            "0.315468, 0.465106, 0.54064, 0.647177, 0.808869, 1.06857, 1.49645", \
            "0.380865, 0.530088, 0.605625, 0.712178, 0.873901, 1.13365, 1.56166", \
            "0.484627, 0.632771, 0.708259, 0.814812, 0.976574, 1.23636, 1.6644", \
            "0.633898, 0.781085, 0.856478, 0.963026, 1.12486, 1.38473, 1.8128", \
            "0.838769, 0.987661, 1.06315, 1.16985, 1.33187, 1.59184, 2.01991" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0550723, 0.190258, 0.261737, 0.373339, 0.563174, 0.894057, 1.46072", \
            "0.0551194, 0.190318, 0.261781, 0.373373, 0.563178, 0.894054, 1.46073", \
            "0.0550886, 0.190358, 0.261804, 0.373393, 0.563204, 0.894073, 1.46073", \
            "0.0547355, 0.190261, 0.261729, 0.373333, 0.563162, 0.894053, 1.46074", \
            "0.05474, 0.189901, 0.261451, 0.37314, 0.563089, 0.894035, 1.46073", \
            "0.056773, 0.18967, 0.261231, 0.373021, 0.563072, 0.894106, 1.46079", \
            "0.063893, 0.191262, 0.2623, 0.3738, 0.563573, 0.894338, 1.46088" \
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
            "0.391446, 0.568473, 0.646718, 0.760802, 0.921902, 1.17898, 1.60577", \
            "0.419954, 0.596983, 0.675242, 0.788413, 0.949647, 1.20698, 1.63394", \
            "0.449264, 0.626251, 0.704492, 0.817342, 0.978606, 1.23598, 1.66301", \
            "0.509014, 0.685863, 0.764069, 0.875895, 1.03722, 1.29464, 1.72176", \
            "0.628702, 0.805164, 0.883185, 0.988996, 1.15041, 1.4079, 1.83511", \
            "0.822474, 1.01408, 1.09247, 1.19672, 1.35426, 1.61116, 2.03846", \
            "1.07968, 1.30873, 1.38987, 1.49524, 1.65324, 1.91052, 2.33825" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0777826, 0.226397, 0.29618, 0.395606, 0.569993, 0.891855, 1.45839", \
            "0.0777728, 0.226421, 0.296196, 0.395622, 0.570003, 0.891853, 1.45839", \
            "0.0777661, 0.226475, 0.296276, 0.395693, 0.570037, 0.891872, 1.4584", \
            "0.0777887, 0.226709, 0.296578, 0.395971, 0.570182, 0.891902, 1.4584", \
            "0.078933, 0.22748, 0.29731, 0.396561, 0.570529, 0.891988, 1.45842", \
            "0.096626, 0.239999, 0.306514, 0.40164, 0.57225, 0.892346, 1.45846", \
            "0.13169, 0.271199, 0.331501, 0.417237, 0.579957, 0.896399, 1.46056" \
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
            "0.609884, 0.777134, 0.851701, 0.956308, 1.11132, 1.36367, 1.78351", \
            "0.645249, 0.812531, 0.887089, 0.991753, 1.14692, 1.39945, 1.81945", \
            "0.680647, 0.84793, 0.922315, 1.02699, 1.18217, 1.43473, 1.85483", \
            "0.751944, 0.919217, 0.993037, 1.09771, 1.25291, 1.5055, 1.92568", \
            "0.8856, 1.05285, 1.12564, 1.23032, 1.38552, 1.63813, 2.05834", \
            "1.0939, 1.26147, 1.3338, 1.43583, 1.59105, 1.84367, 2.26389", \
            "1.3817, 1.55079, 1.623, 1.7218, 1.87529, 2.12779, 2.54809" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0781957, 0.216394, 0.283858, 0.389167, 0.579001, 0.924555, 1.52066", \
            "0.078202, 0.216392, 0.283863, 0.389173, 0.579003, 0.924554, 1.52067", \
            "0.0781939, 0.216395, 0.283869, 0.389178, 0.579018, 0.924559, 1.52067", \
            "0.078191, 0.2164, 0.283869, 0.389178, 0.579001, 0.924551, 1.52065", \
            "0.078202, 0.216445, 0.283909, 0.389221, 0.579034, 0.924558, 1.52066", \
            "0.079011, 0.216838, 0.284202, 0.389424, 0.579121, 0.924589, 1.52067", \
            "0.081647, 0.218356, 0.285275, 0.390028, 0.579373, 0.924633, 1.52067" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038031, 0.0383319, 0.038431, 0.0385175, 0.0385994, 0.0386945, 0.0387625", \
            "0.0376946, 0.0379851, 0.0380832, 0.0381778, 0.0382648, 0.0383382, 0.0384041", \
            "0.0375453, 0.0378345, 0.0379315, 0.0380256, 0.0381127, 0.0381894, 0.0382488", \
            "0.0376063, 0.0378934, 0.0379871, 0.0380778, 0.0381616, 0.0382329, 0.038288", \
            "0.0380544, 0.0383369, 0.0384258, 0.0385132, 0.0385943, 0.0386655, 0.0387282", \
            "0.039155, 0.03943, 0.0395129, 0.0395943, 0.0396723, 0.0397425, 0.0398138", \
            "0.0415353, 0.0418002, 0.0418778, 0.0419543, 0.0420261, 0.042093, 0.0421557" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383164, 0.0388191, 0.0389326, 0.0390152, 0.0390855, 0.039175, 0.0392451", \
            "0.0379836, 0.0384726, 0.0385846, 0.0386748, 0.0387506, 0.0388163, 0.0388789", \
            "0.0377917, 0.0382751, 0.0383865, 0.0384769, 0.0385529, 0.0386173, 0.0386685", \
            "0.0376767, 0.0381395, 0.0382517, 0.0383443, 0.038422, 0.0384867, 0.0385379", \
            "0.03782, 0.0382369, 0.0383522, 0.0384519, 0.0385357, 0.0386081, 0.0386767", \
            "0.0385761, 0.0389202, 0.0390354, 0.0391409, 0.0392322, 0.0393106, 0.0393806", \
            "0.040652, 0.0408926, 0.041, 0.0411066, 0.0412033, 0.0412861, 0.0413582" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00335711;
      rise_capacitance : 0.00338804;
      fall_capacitance : 0.00332617;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.294801, 0.500176, 0.781388, 1.06487");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.480673, 0.516887, 0.726518, 0.939691");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0137905, 0.013468, 0.0133114, 0.0132614, 0.0134985, 0.0143295, 0.0163955");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0171483, 0.0168188, 0.0166234, 0.0164974, 0.0166251, 0.0173029, 0.0191654");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00246481;
      rise_capacitance : 0.00299466;
      fall_capacitance : 0.00193497;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.207822, 0.414634, 0.7328, 1.11998", \
            "-0.0168749, 0.188723, 0.49698, 0.859055", \
            "-0.199344, 0.0046678, 0.309701, 0.650122", \
            "-0.393156, -0.183496, 0.124091, 0.461902" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.337553, 0.540062, 0.871086, 1.31124", \
            "0.137965, 0.337393, 0.673191, 1.08476", \
            "0.0463214, 0.239732, 0.569825, 0.980135", \
            "-0.0280581, 0.165368, 0.49789, 0.922568" \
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
            "0.0431387, 0.109174, 0.365855, 0.801436", \
            "0.214463, 0.124751, 0.161262, 0.330302", \
            "0.362612, 0.223482, 0.157709, 0.182528", \
            "0.521056, 0.360456, 0.241212, 0.189038" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0320154, -0.109838, -0.0690296, 0.0422146", \
            "0.0425233, -0.101135, -0.167859, -0.158394", \
            "0.0925329, -0.0738042, -0.230444, -0.307415", \
            "0.151308, -0.021272, -0.257186, -0.41183" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00734707;
      rise_capacitance : 0.00684862;
      fall_capacitance : 0.00784553;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0959859, 0.270359, 0.531571, 0.934553", \
            "-0.127068, 0.0423584, 0.279993, 0.613726", \
            "-0.318362, -0.150889, 0.0759958, 0.386111", \
            "-0.523381, -0.3554, -0.133603, 0.164806" \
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
            "0.0355338, -0.118286, -0.281703, -0.4761", \
            "0.236311, 0.0809569, -0.0848507, -0.280078", \
            "0.417543, 0.256322, 0.0865817, -0.111945", \
            "0.611749, 0.448936, 0.272362, 0.0722028" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.376218, 0.685149, 1.01103, 1.33526");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00184032;
      rise_capacitance : 0.00185427;
      fall_capacitance : 0.00182638;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.402418, 0.634295, 0.904465, 1.2178", \
            "0.196862, 0.428439, 0.696492, 1.00625", \
            "0.0524249, 0.282942, 0.549503, 0.853207", \
            "-0.0861947, 0.145144, 0.407272, 0.705588" \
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
            "-0.197981, -0.428931, -0.690838, -0.985655", \
            "-0.0239726, -0.254415, -0.511543, -0.802139", \
            "0.119999, -0.110101, -0.364571, -0.65266", \
            "0.274557, 0.044456, -0.209046, -0.491946" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.49812, 0.707046, 1.05269, 1.41037");
        }
      }
    }
  }
}
