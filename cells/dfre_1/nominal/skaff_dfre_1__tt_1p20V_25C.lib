/* skaff_dfre_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=80151eff38882174 code=312d0c207a5e6037 lef=9d0ab0e6a10ff656 models=e96709918b854933 netlist=cb83449e8ad16cf6 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=c78f9a27e2ef497c figures=9f1422b779dba072 */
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
  cell (skaff_dfre_1) {
    area : 123.379;
    cell_leakage_power : 497.763;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 450.055;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 449.238;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 425.365;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 455.238;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 498.762;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 497.793;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 492.761;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 493.578;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 456.044;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 455.227;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 563.262;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 461.228;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 504.752;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 503.782;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 498.75;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 499.568;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 511.009;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 600.285;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 552.672;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 507.702;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 494.161;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 539.132;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 580.943;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 455.008;
    }
    ff (IQ,IQN) {
      next_state : "(DE&D)|(!DE&IQ)";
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
            "0.184925, 0.265795, 0.307725, 0.370644, 0.470297, 0.632019, 0.900206", \
            "0.219376, 0.300265, 0.342206, 0.405144, 0.504848, 0.666701, 0.935179", \
            "0.25237, 0.333266, 0.375203, 0.438138, 0.53784, 0.699693, 0.968151", \
            "0.305318, 0.386156, 0.428082, 0.49101, 0.590714, 0.752579, 1.02108", \
            "0.381026, 0.461712, 0.503621, 0.566535, 0.666227, 0.828092, 1.09659", \
            "0.48481, 0.565031, 0.6069, 0.669799, 0.769513, 0.931381, 1.19987", \
            "0.624066, 0.70346, 0.745179, 0.807985, 0.907695, 1.06956, 1.33806" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329732, 0.109672, 0.157531, 0.236003, 0.369433, 0.597252, 0.982138", \
            "0.0329871, 0.109667, 0.157534, 0.236002, 0.369438, 0.59725, 0.982124", \
            "0.0329743, 0.109672, 0.157536, 0.236007, 0.369444, 0.597245, 0.982139", \
            "0.0328596, 0.10964, 0.157529, 0.236004, 0.369446, 0.59725, 0.98214", \
            "0.032615, 0.109589, 0.157488, 0.235993, 0.36943, 0.597253, 0.982142", \
            "0.032203, 0.10938, 0.157402, 0.235979, 0.369456, 0.597272, 0.982133", \
            "0.031909, 0.108814, 0.156988, 0.235757, 0.369383, 0.597274, 0.982133" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164056, 0.254526, 0.299049, 0.363355, 0.461229, 0.616478, 0.872165", \
            "0.198026, 0.288539, 0.333083, 0.397418, 0.495344, 0.650716, 0.906662", \
            "0.229884, 0.320331, 0.364888, 0.429238, 0.527173, 0.68256, 0.938527", \
            "0.281532, 0.371591, 0.416159, 0.480533, 0.578495, 0.733908, 0.989926", \
            "0.356693, 0.446166, 0.490749, 0.555175, 0.653206, 0.808658, 1.0647", \
            "0.461411, 0.55089, 0.595566, 0.660084, 0.758213, 0.913727, 1.1698", \
            "0.603348, 0.695192, 0.740369, 0.805339, 0.903806, 1.05946, 1.31554" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360779, 0.113552, 0.157331, 0.226213, 0.341571, 0.540636, 0.881513", \
            "0.0361016, 0.113589, 0.157359, 0.226232, 0.341581, 0.540643, 0.881504", \
            "0.0360159, 0.11362, 0.157382, 0.22624, 0.341585, 0.540645, 0.881514", \
            "0.0358585, 0.113578, 0.157362, 0.226217, 0.341568, 0.540644, 0.881515", \
            "0.0361444, 0.113596, 0.157419, 0.226291, 0.34164, 0.540675, 0.881521", \
            "0.038184, 0.114211, 0.157905, 0.22666, 0.341867, 0.540838, 0.881593", \
            "0.043586, 0.116868, 0.160202, 0.228511, 0.343068, 0.541417, 0.881792" \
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
            "0.220495, 0.320262, 0.363013, 0.423917, 0.517889, 0.671414, 0.926645", \
            "0.253312, 0.353056, 0.395816, 0.456749, 0.550779, 0.704436, 0.959941", \
            "0.286804, 0.386471, 0.429215, 0.490146, 0.584192, 0.737881, 0.993432", \
            "0.354084, 0.453503, 0.496207, 0.557105, 0.651164, 0.804904, 1.06053", \
            "0.472869, 0.577175, 0.619716, 0.680439, 0.774414, 0.928141, 1.18377", \
            "0.640283, 0.762379, 0.806304, 0.86773, 0.961995, 1.11588, 1.37142", \
            "0.867271, 1.01338, 1.05876, 1.12089, 1.21522, 1.36879, 1.62442" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0461705, 0.122104, 0.164131, 0.228368, 0.339717, 0.537475, 0.880103", \
            "0.0461658, 0.122147, 0.164169, 0.228403, 0.339735, 0.53748, 0.880091", \
            "0.046168, 0.122211, 0.164212, 0.228411, 0.339727, 0.537476, 0.880103", \
            "0.046367, 0.122426, 0.164252, 0.228344, 0.339643, 0.537433, 0.880097", \
            "0.05478, 0.128461, 0.168252, 0.230244, 0.340095, 0.537507, 0.880101", \
            "0.073935, 0.144158, 0.180983, 0.238455, 0.344215, 0.539223, 0.880785", \
            "0.104085, 0.170465, 0.201411, 0.250512, 0.348889, 0.540884, 0.881905" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0441245, 0.0443903, 0.0445098, 0.0446181, 0.0447211, 0.0447803, 0.0448978", \
            "0.0436148, 0.0438877, 0.0439979, 0.0441106, 0.044217, 0.0443038, 0.0443769", \
            "0.0436083, 0.0438797, 0.0439887, 0.0440987, 0.0441989, 0.0442857, 0.0443564", \
            "0.0440197, 0.0442903, 0.0443949, 0.044502, 0.0446019, 0.0446899, 0.0447666", \
            "0.0451888, 0.0454564, 0.0455552, 0.0456565, 0.0457534, 0.0458367, 0.0459302", \
            "0.0478704, 0.0481293, 0.0482219, 0.0483163, 0.048407, 0.0484902, 0.0485753", \
            "0.0537106, 0.053955, 0.0540429, 0.0541308, 0.0542169, 0.0543037, 0.0543792" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393353, 0.0398648, 0.0400061, 0.0401074, 0.0401934, 0.0402326, 0.0403491", \
            "0.0387742, 0.0393035, 0.0394362, 0.0395433, 0.0396324, 0.0397006, 0.0397754", \
            "0.0386242, 0.0391362, 0.0392704, 0.0393796, 0.0394647, 0.0395354, 0.0395904", \
            "0.0387597, 0.0392269, 0.0393644, 0.0394817, 0.039576, 0.0396558, 0.0397283", \
            "0.0395933, 0.0399843, 0.0401224, 0.0402477, 0.0403536, 0.0404366, 0.040523", \
            "0.0419532, 0.0422278, 0.0423594, 0.0424883, 0.0426021, 0.042696, 0.0427826", \
            "0.0475841, 0.0477005, 0.0478146, 0.0479391, 0.0480574, 0.0481598, 0.0482484" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00359675;
      rise_capacitance : 0.00363453;
      fall_capacitance : 0.00355898;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.176905, 0.37216, 0.562244, 0.760837");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.286881, 0.360897, 0.493593, 0.620488");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0170839, 0.0165886, 0.0165141, 0.0167532, 0.0176727, 0.0200304, 0.0254519");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0219746, 0.0214913, 0.0213665, 0.0215371, 0.0223769, 0.0246565, 0.0300157");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00336376;
      rise_capacitance : 0.00320454;
      fall_capacitance : 0.00352299;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.159469, 0.357875, 0.59775, 0.857661", \
            "-0.0148799, 0.185881, 0.40856, 0.635445", \
            "-0.142103, 0.0631566, 0.291891, 0.502764", \
            "-0.275071, -0.0686099, 0.173582, 0.390658" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.228972, 0.44142, 0.77524, 1.26546", \
            "0.0881704, 0.299453, 0.607347, 0.971208", \
            "0.0278657, 0.230957, 0.535212, 0.884304", \
            "-0.03232, 0.17158, 0.482075, 0.839774" \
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
            "0.00957061, 0.171237, 0.494137, 1.03197", \
            "0.137804, 0.0637897, 0.166682, 0.398078", \
            "0.23694, 0.107512, 0.0800412, 0.161563", \
            "0.348868, 0.199427, 0.110428, 0.111642" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0645092, -0.199582, -0.25703, -0.271939", \
            "-0.00499405, -0.175557, -0.305439, -0.402859", \
            "0.037412, -0.14634, -0.328389, -0.475832", \
            "0.0886383, -0.0986651, -0.330277, -0.514756" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00443763;
      rise_capacitance : 0.00442305;
      fall_capacitance : 0.00445221;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.246706, 0.438488, 0.630237, 0.853764", \
            "0.106572, 0.293822, 0.478135, 0.691405", \
            "0.0463405, 0.226655, 0.399647, 0.60376", \
            "-0.0128998, 0.165146, 0.332725, 0.529529" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13058, 0.292408, 0.432937, 0.568046", \
            "-0.0170882, 0.145521, 0.289287, 0.432588", \
            "-0.123628, 0.0373411, 0.184135, 0.332194", \
            "-0.238173, -0.0793327, 0.0683024, 0.219285" \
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
            "-0.152318, -0.343219, -0.523267, -0.722594", \
            "-0.06388, -0.244075, -0.411044, -0.603967", \
            "-0.0143175, -0.1908, -0.350983, -0.538674", \
            "0.04203, -0.132978, -0.291103, -0.47339" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0310446, -0.141443, -0.190471, -0.227782", \
            "0.0796544, -0.0638616, -0.166287, -0.255962", \
            "0.175357, 0.0271976, -0.090283, -0.202021", \
            "0.284781, 0.137236, 0.0149418, -0.107006" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00803938;
      rise_capacitance : 0.00813488;
      fall_capacitance : 0.00794388;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0287564, 0.182482, 0.411543, 0.896622", \
            "-0.150318, -0.00841154, 0.161318, 0.422095", \
            "-0.291133, -0.144801, 0.0138109, 0.219976", \
            "-0.440142, -0.289499, -0.134911, 0.059731" \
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
            "0.027876, -0.0945408, -0.192056, -0.295316", \
            "0.200371, 0.0694214, -0.0333483, -0.140543", \
            "0.334241, 0.196432, 0.0869932, -0.0224734", \
            "0.475099, 0.336679, 0.220604, 0.105733" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.217663, 0.532193, 0.816861, 1.13018");
        }
      }
    }
  }
}
