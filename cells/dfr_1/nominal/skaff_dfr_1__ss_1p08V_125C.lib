/* skaff_dfr_1 at ss_1p08V_125C: characterized by skaff with ngspice (mos_ss, 1.08 V, 125 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=210bb4dbb420f7db code=d6875cf41cf869e3 lef=a13dcb38229a3f06 models=e96709918b854933 netlist=e634bed873600d29 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=ec3e7ddb3caf4aae figures=74f8a91ab3fae515 */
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
  cell (skaff_dfr_1) {
    area : 112.493;
    cell_leakage_power : 2566.86;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 2116.54;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 1756.99;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 2507.36;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 2580.79;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 2306.88;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 3010.84;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 2771.14;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 2697.72;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 2639.98;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 2977.58;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 2924.35;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 2512.11;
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
            "0.293476, 0.422861, 0.488741, 0.586955, 0.742026, 0.995013, 1.41535", \
            "0.32839, 0.457808, 0.523714, 0.621981, 0.777195, 1.03043, 1.451", \
            "0.364147, 0.493586, 0.559494, 0.657765, 0.812995, 1.06626, 1.48684", \
            "0.431375, 0.560829, 0.626731, 0.724996, 0.880225, 1.13348, 1.55405", \
            "0.535481, 0.664786, 0.730673, 0.828931, 0.984165, 1.23745, 1.65809", \
            "0.682271, 0.811249, 0.877105, 0.975359, 1.13059, 1.38386, 1.80451", \
            "0.880793, 1.00877, 1.07454, 1.17277, 1.32802, 1.58133, 2.00197" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0532575, 0.172853, 0.245862, 0.365594, 0.571479, 0.92428, 1.52092", \
            "0.0532546, 0.172855, 0.245855, 0.365592, 0.57148, 0.924287, 1.52092", \
            "0.0532703, 0.172859, 0.24587, 0.365596, 0.57148, 0.924276, 1.52092", \
            "0.0532712, 0.172861, 0.245883, 0.365613, 0.571487, 0.924292, 1.52091", \
            "0.053065, 0.172821, 0.245863, 0.365624, 0.571495, 0.924295, 1.52092", \
            "0.052561, 0.172708, 0.245836, 0.365615, 0.57149, 0.924269, 1.52092", \
            "0.051739, 0.172289, 0.245608, 0.365556, 0.571516, 0.924315, 1.52093" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.254828, 0.401123, 0.473451, 0.577811, 0.738143, 0.996205, 1.42361", \
            "0.289822, 0.436216, 0.508579, 0.612999, 0.773482, 1.03179, 1.45937", \
            "0.325038, 0.471496, 0.543876, 0.648311, 0.808807, 1.06713, 1.49469", \
            "0.39, 0.536264, 0.608671, 0.713139, 0.873671, 1.13204, 1.55977", \
            "0.49227, 0.637726, 0.710148, 0.814666, 0.975247, 1.23366, 1.66138", \
            "0.639413, 0.783933, 0.856372, 0.960983, 1.12168, 1.38019, 1.80795", \
            "0.841893, 0.987701, 1.06042, 1.16531, 1.32622, 1.58481, 2.01261" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0583393, 0.184258, 0.254906, 0.367276, 0.559048, 0.891673, 1.45961", \
            "0.0584344, 0.184312, 0.254947, 0.367295, 0.559059, 0.891679, 1.45961", \
            "0.0584937, 0.184369, 0.254978, 0.367313, 0.559059, 0.891663, 1.45961", \
            "0.0582721, 0.1844, 0.255007, 0.367323, 0.559066, 0.89168, 1.4596", \
            "0.058062, 0.184343, 0.254971, 0.367293, 0.559055, 0.891684, 1.45962", \
            "0.059238, 0.184401, 0.255091, 0.367426, 0.55921, 0.891793, 1.45967", \
            "0.065213, 0.186324, 0.256628, 0.368559, 0.559872, 0.892103, 1.4598" \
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
            "0.343585, 0.504463, 0.574617, 0.673833, 0.829349, 1.08566, 1.51254", \
            "0.377875, 0.538777, 0.608966, 0.708249, 0.86394, 1.12049, 1.54753", \
            "0.412803, 0.57365, 0.643831, 0.743127, 0.898844, 1.15544, 1.58258", \
            "0.483714, 0.644385, 0.71453, 0.813824, 0.969578, 1.22623, 1.65346", \
            "0.624342, 0.784548, 0.854549, 0.953776, 1.10956, 1.3663, 1.79365", \
            "0.858632, 1.03399, 1.10422, 1.20327, 1.35889, 1.61557, 2.04293", \
            "1.18573, 1.39753, 1.47028, 1.57059, 1.72652, 1.98331, 2.41067" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0724031, 0.19746, 0.263482, 0.368607, 0.554965, 0.887446, 1.45797", \
            "0.0724123, 0.197492, 0.263509, 0.368623, 0.554974, 0.887445, 1.45799", \
            "0.072409, 0.197557, 0.263577, 0.368657, 0.554979, 0.887449, 1.45799", \
            "0.0724277, 0.197707, 0.263701, 0.368742, 0.555026, 0.887456, 1.458", \
            "0.073474, 0.198348, 0.264002, 0.368812, 0.555006, 0.887443, 1.45797", \
            "0.09293, 0.21216, 0.273657, 0.373763, 0.556629, 0.887725, 1.458", \
            "0.130344, 0.242854, 0.296721, 0.387019, 0.562411, 0.890353, 1.45922" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330064, 0.0332734, 0.033365, 0.0334481, 0.033544, 0.033621, 0.0336883", \
            "0.032675, 0.0329314, 0.0330229, 0.033113, 0.0331978, 0.0332683, 0.0333302", \
            "0.0325376, 0.0327934, 0.0328833, 0.0329731, 0.0330557, 0.0331305, 0.0331946", \
            "0.0326194, 0.0328732, 0.0329597, 0.0330464, 0.0331268, 0.0331962, 0.0332409", \
            "0.033084, 0.0333328, 0.0334147, 0.0334979, 0.0335747, 0.0336473, 0.0337125", \
            "0.0341958, 0.0344367, 0.0345127, 0.0345899, 0.0346627, 0.034731, 0.0348048", \
            "0.0365856, 0.0368161, 0.0368861, 0.0369581, 0.0370255, 0.0370916, 0.0371417" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0305881, 0.0310487, 0.0311568, 0.031237, 0.0313238, 0.031392, 0.0314649", \
            "0.0302493, 0.0306958, 0.0308035, 0.0308909, 0.0309649, 0.0310283, 0.0310901", \
            "0.0300549, 0.0304958, 0.0306022, 0.0306899, 0.0307628, 0.030826, 0.0308736", \
            "0.0299422, 0.0303627, 0.0304698, 0.0305601, 0.0306347, 0.0306969, 0.0307426", \
            "0.0300947, 0.0304701, 0.0305791, 0.0306754, 0.0307569, 0.0308266, 0.0308886", \
            "0.0308626, 0.0311669, 0.0312749, 0.0313763, 0.031465, 0.0315407, 0.0316121", \
            "0.0329547, 0.0331595, 0.0332596, 0.0333615, 0.0334552, 0.033536, 0.0336034" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00335657;
      rise_capacitance : 0.00338719;
      fall_capacitance : 0.00332595;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.268355, 0.495378, 0.775424, 1.05586");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.37672, 0.482161, 0.694334, 0.90264");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0136681, 0.0133443, 0.0131893, 0.0131428, 0.0133839, 0.0142191, 0.0162904");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0168593, 0.0165316, 0.0163402, 0.0162216, 0.016358, 0.0170456, 0.0189204");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00248953;
      rise_capacitance : 0.00283761;
      fall_capacitance : 0.00214145;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.117243, 0.330387, 0.602674, 0.907179", \
            "-0.0958931, 0.11503, 0.375703, 0.654532", \
            "-0.274378, -0.0605331, 0.201812, 0.461848", \
            "-0.456723, -0.245907, 0.0278325, 0.291263" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.238737, 0.457311, 0.82054, 1.33721", \
            "0.0679086, 0.281688, 0.631462, 1.06995", \
            "-0.0112614, 0.192813, 0.526173, 0.943232", \
            "-0.0881479, 0.117062, 0.448672, 0.864156" \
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
            "0.0705611, 0.219401, 0.559912, 1.12927", \
            "0.245492, 0.21484, 0.372684, 0.70342", \
            "0.389967, 0.279411, 0.274592, 0.397042", \
            "0.54481, 0.399665, 0.316748, 0.314939" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0251209, -0.128992, -0.150768, -0.128752", \
            "0.0542326, -0.103536, -0.201321, -0.260667", \
            "0.11012, -0.0721721, -0.246412, -0.373172", \
            "0.173917, -0.0162373, -0.259436, -0.447809" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00711569;
      rise_capacitance : 0.00719489;
      fall_capacitance : 0.0070365;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.039807, 0.215767, 0.472335, 0.962573", \
            "-0.177321, -0.00795299, 0.218759, 0.546758", \
            "-0.367153, -0.196685, 0.0153052, 0.302231", \
            "-0.572627, -0.399665, -0.195297, 0.0780929" \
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
            "0.05632, -0.0985565, -0.248761, -0.411551", \
            "0.255907, 0.0999026, -0.0545503, -0.219517", \
            "0.435594, 0.27424, 0.116466, -0.0539385", \
            "0.630579, 0.467722, 0.302626, 0.128415" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.321536, 0.694219, 1.09776, 1.53715");
        }
      }
    }
  }
}
