/* skaff_dfre_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for nominal. */
/* provenance cdl=80151eff38882174 code=312d0c207a5e6037 lef=9d0ab0e6a10ff656 models=e96709918b854933 netlist=cb83449e8ad16cf6 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=d26f7d50767fdaea figures=10086b555a37c89c */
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
  cell (skaff_dfre_1) {
    area : 123.379;
    cell_leakage_power : 929.606;
    leakage_power () {
      when : "!CLK&!D&!DE&!RESET_B&!Q";
      value : 990.365;
    }
    leakage_power () {
      when : "!CLK&D&!DE&!RESET_B&!Q";
      value : 988.256;
    }
    leakage_power () {
      when : "!CLK&D&DE&!RESET_B&!Q";
      value : 825.862;
    }
    leakage_power () {
      when : "!CLK&!D&DE&!RESET_B&!Q";
      value : 921.524;
    }
    leakage_power () {
      when : "CLK&!D&DE&!RESET_B&!Q";
      value : 937.678;
    }
    leakage_power () {
      when : "CLK&D&DE&!RESET_B&!Q";
      value : 935.345;
    }
    leakage_power () {
      when : "CLK&D&!DE&!RESET_B&!Q";
      value : 1004.41;
    }
    leakage_power () {
      when : "CLK&!D&!DE&!RESET_B&!Q";
      value : 1006.52;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&!Q";
      value : 920.84;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&!Q";
      value : 918.732;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&!Q";
      value : 792.728;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&!Q";
      value : 851.999;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&!Q";
      value : 868.154;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&!Q";
      value : 865.821;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&!Q";
      value : 934.886;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&!Q";
      value : 936.994;
    }
    leakage_power () {
      when : "CLK&D&DE&RESET_B&Q";
      value : 923.166;
    }
    leakage_power () {
      when : "CLK&!D&DE&RESET_B&Q";
      value : 974.482;
    }
    leakage_power () {
      when : "CLK&!D&!DE&RESET_B&Q";
      value : 1010.35;
    }
    leakage_power () {
      when : "CLK&D&!DE&RESET_B&Q";
      value : 983.747;
    }
    leakage_power () {
      when : "!CLK&D&!DE&RESET_B&Q";
      value : 992.487;
    }
    leakage_power () {
      when : "!CLK&!D&!DE&RESET_B&Q";
      value : 1019.09;
    }
    leakage_power () {
      when : "!CLK&!D&DE&RESET_B&Q";
      value : 944.835;
    }
    leakage_power () {
      when : "!CLK&D&DE&RESET_B&Q";
      value : 762.279;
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
            "0.123442, 0.178016, 0.205766, 0.246811, 0.310817, 0.413665, 0.583644", \
            "0.155446, 0.210029, 0.23778, 0.27883, 0.342855, 0.445746, 0.615825", \
            "0.181367, 0.235907, 0.26365, 0.304695, 0.368722, 0.471623, 0.641734", \
            "0.219215, 0.273601, 0.301319, 0.342348, 0.406369, 0.509266, 0.679363", \
            "0.272585, 0.32661, 0.354301, 0.395319, 0.459345, 0.562239, 0.732326", \
            "0.346615, 0.400002, 0.427594, 0.468548, 0.532562, 0.635457, 0.805552", \
            "0.448809, 0.501707, 0.529083, 0.569859, 0.633793, 0.73665, 0.90671" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227514, 0.0735267, 0.104293, 0.154162, 0.238677, 0.383296, 0.62862", \
            "0.0227527, 0.0735263, 0.104293, 0.154167, 0.238684, 0.383301, 0.628617", \
            "0.022665, 0.0734918, 0.104276, 0.154164, 0.238683, 0.383303, 0.62862", \
            "0.0224436, 0.0734076, 0.104222, 0.154128, 0.238665, 0.383303, 0.628613", \
            "0.0220582, 0.0732278, 0.10413, 0.154092, 0.238659, 0.383297, 0.628613", \
            "0.021693, 0.072838, 0.103843, 0.15393, 0.238588, 0.383286, 0.628615", \
            "0.021736, 0.072316, 0.103296, 0.153489, 0.238323, 0.383153, 0.628533" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108682, 0.168052, 0.197466, 0.240141, 0.305368, 0.409048, 0.579829", \
            "0.139841, 0.19919, 0.228619, 0.271313, 0.336565, 0.440291, 0.611161", \
            "0.165075, 0.224201, 0.253634, 0.296341, 0.361607, 0.465349, 0.636256", \
            "0.202399, 0.261219, 0.290666, 0.333414, 0.398711, 0.502474, 0.673392", \
            "0.255697, 0.31436, 0.343834, 0.386619, 0.451971, 0.555767, 0.726709", \
            "0.330306, 0.389694, 0.41937, 0.462357, 0.527871, 0.63174, 0.802684", \
            "0.433969, 0.496008, 0.526122, 0.569655, 0.635654, 0.73976, 0.910793" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233302, 0.0757954, 0.105688, 0.153044, 0.232658, 0.369612, 0.603555", \
            "0.0232886, 0.0758274, 0.105712, 0.153058, 0.232665, 0.369609, 0.603555", \
            "0.0232126, 0.075809, 0.105703, 0.153049, 0.232661, 0.369604, 0.60356", \
            "0.0233727, 0.0758567, 0.105766, 0.153112, 0.232704, 0.36963, 0.603565", \
            "0.024246, 0.076134, 0.105987, 0.153272, 0.232812, 0.369709, 0.603607", \
            "0.026708, 0.077317, 0.107033, 0.154101, 0.23336, 0.369976, 0.603689", \
            "0.031225, 0.080197, 0.10955, 0.156345, 0.235072, 0.371004, 0.604133" \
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
            "0.141365, 0.206189, 0.234583, 0.275053, 0.337767, 0.440311, 0.61077", \
            "0.172489, 0.237268, 0.265657, 0.306138, 0.368883, 0.471484, 0.642064", \
            "0.20393, 0.268605, 0.29698, 0.337451, 0.400206, 0.502834, 0.67345", \
            "0.262091, 0.327874, 0.356094, 0.396442, 0.459143, 0.561764, 0.732396", \
            "0.345818, 0.420269, 0.449114, 0.489718, 0.552509, 0.655039, 0.825596", \
            "0.460725, 0.546666, 0.576315, 0.617254, 0.680006, 0.78248, 0.953114", \
            "0.621224, 0.719338, 0.749622, 0.79074, 0.8533, 0.955334, 1.12551" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304735, 0.0810252, 0.109334, 0.153684, 0.230947, 0.367467, 0.602649", \
            "0.0304717, 0.081088, 0.10939, 0.153714, 0.230955, 0.367467, 0.602654", \
            "0.0305426, 0.0811964, 0.109427, 0.153701, 0.23093, 0.367457, 0.602655", \
            "0.0343077, 0.0835305, 0.11078, 0.154195, 0.231028, 0.367461, 0.602659", \
            "0.0446575, 0.0912402, 0.11696, 0.15815, 0.232908, 0.368191, 0.60286", \
            "0.060239, 0.103304, 0.126199, 0.163502, 0.235176, 0.369205, 0.603614", \
            "0.081316, 0.120929, 0.139188, 0.170524, 0.237788, 0.369942, 0.60375" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0541511, 0.0542629, 0.0543781, 0.0544997, 0.0546209, 0.0546965, 0.0547544", \
            "0.0538131, 0.0539271, 0.0540435, 0.0541659, 0.0542775, 0.0543783, 0.0544388", \
            "0.0544233, 0.0545439, 0.0546546, 0.0547752, 0.0548912, 0.0549932, 0.0550947", \
            "0.0561176, 0.0562411, 0.0563481, 0.0564623, 0.0565725, 0.0566706, 0.0567562", \
            "0.0600713, 0.0601947, 0.0602962, 0.0604056, 0.0605134, 0.0606089, 0.0606905", \
            "0.0687483, 0.0688613, 0.0689557, 0.0690597, 0.0691634, 0.0692589, 0.069355", \
            "0.08711, 0.087195, 0.087284, 0.0873802, 0.0874759, 0.08757, 0.0876714" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0478975, 0.0483651, 0.0485197, 0.0486452, 0.0487516, 0.0488133, 0.0488676", \
            "0.0473761, 0.0478261, 0.0479854, 0.0481164, 0.0482169, 0.048298, 0.0483519", \
            "0.0477272, 0.0481334, 0.0482926, 0.0484329, 0.0485463, 0.0486394, 0.048745", \
            "0.0491147, 0.0494314, 0.0495907, 0.0497366, 0.0498581, 0.0499551, 0.0500375", \
            "0.052797, 0.0529641, 0.0531128, 0.0532618, 0.0533932, 0.0535007, 0.0535937", \
            "0.0613785, 0.0613122, 0.0614337, 0.0615733, 0.0617081, 0.0618235, 0.061919", \
            "0.0800746, 0.0796651, 0.0797367, 0.0798472, 0.0799717, 0.0800912, 0.0801989" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00389993;
      rise_capacitance : 0.00393692;
      fall_capacitance : 0.00386294;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.112971, 0.272658, 0.409996, 0.563878");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.183321, 0.244165, 0.320166, 0.383113");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0208236, 0.0204327, 0.0208683, 0.0222967, 0.0258776, 0.0340278, 0.0516224");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0269883, 0.0265925, 0.0269969, 0.0284206, 0.0320444, 0.040274, 0.0579774");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00357219;
      rise_capacitance : 0.00335043;
      fall_capacitance : 0.00379396;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0977716, 0.27288, 0.431053, 0.59361", \
            "-0.0339569, 0.139466, 0.269865, 0.394378", \
            "-0.124769, 0.0571507, 0.189986, 0.293524", \
            "-0.221923, -0.0344625, 0.106926, 0.214096" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.143626, 0.34979, 0.613654, 1.06015", \
            "0.0443694, 0.243147, 0.464823, 0.717904", \
            "0.000796172, 0.196339, 0.423392, 0.665153", \
            "-0.0483385, 0.148656, 0.394029, 0.637678" \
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
            "0.00765521, 0.153515, 0.432786, 0.897872", \
            "0.106394, 0.0591903, 0.141956, 0.313536", \
            "0.181376, 0.0906604, 0.115592, 0.216955", \
            "0.267425, 0.155283, 0.14292, 0.204091" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0401592, -0.117863, -0.124145, -0.106521", \
            "0.00333309, -0.131551, -0.200863, -0.261444", \
            "0.0383142, -0.123666, -0.225304, -0.313943", \
            "0.0820442, -0.0957972, -0.236232, -0.343599" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      nextstate_type : load;
      capacitance : 0.00474976;
      rise_capacitance : 0.00471092;
      fall_capacitance : 0.00478861;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.157344, 0.309143, 0.440886, 0.59361", \
            "0.0579146, 0.202783, 0.326819, 0.469654", \
            "0.014176, 0.153228, 0.271371, 0.409913", \
            "-0.0348563, 0.101461, 0.216507, 0.351693" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0769998, 0.201947, 0.289889, 0.376051", \
            "-0.033368, 0.0927698, 0.186625, 0.280663", \
            "-0.11036, 0.0152709, 0.111672, 0.209806", \
            "-0.196643, -0.0741068, 0.0236436, 0.127761" \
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
            "-0.0991433, -0.247376, -0.367143, -0.496917", \
            "-0.0343578, -0.171124, -0.283008, -0.410394", \
            "0.00332071, -0.129824, -0.239124, -0.362949", \
            "0.0500238, -0.0825825, -0.190208, -0.313921" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0207591, -0.0995324, -0.129763, -0.148824", \
            "0.0681143, -0.0397421, -0.10667, -0.166949", \
            "0.141236, 0.0315359, -0.0456428, -0.11792", \
            "0.226979, 0.117527, 0.0377221, -0.0414252" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0084292;
      rise_capacitance : 0.00847727;
      fall_capacitance : 0.00838113;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0191914, 0.148946, 0.353097, 0.765239", \
            "-0.118761, -0.00537109, 0.118718, 0.32711", \
            "-0.218428, -0.101746, 0.0133959, 0.162842", \
            "-0.32641, -0.206254, -0.0947045, 0.0441232" \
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
            "0.0151017, -0.0700435, -0.13187, -0.19717", \
            "0.148207, 0.0504843, -0.0146677, -0.0820632", \
            "0.243129, 0.138699, 0.0695248, 0.000511557", \
            "0.346634, 0.240235, 0.164837, 0.0961717" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.136878, 0.393751, 0.5958, 0.829628");
        }
      }
    }
  }
}
