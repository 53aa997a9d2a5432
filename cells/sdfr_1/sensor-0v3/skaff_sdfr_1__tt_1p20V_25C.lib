/* skaff_sdfr_1 at tt_1p20V_25C: characterized by skaff with ngspice (mos_tt, 1.2 V, 25 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=e5a697a2f49c13ba code=f156e3c0ceaf3dab lef=ca9b61e5be66a250 models=e96709918b854933 netlist=c89ca95ccbb3db54 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=49cc8464ba7a7841 figures=3ac6e13484547b25 */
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
  cell (skaff_sdfr_1) {
    area : 72.576;
    cell_leakage_power : 324.277;
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 290.378;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 276.328;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&!RESET_B&!Q";
      value : 275.991;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 290.042;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&!RESET_B&!Q";
      value : 279.301;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&!RESET_B&!Q";
      value : 279.251;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&!RESET_B&!Q";
      value : 283.577;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 283.627;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&!RESET_B&!Q";
      value : 312.604;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&!RESET_B&!Q";
      value : 312.554;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&!RESET_B&!Q";
      value : 312.154;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&!RESET_B&!Q";
      value : 312.204;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&!RESET_B&!Q";
      value : 319.018;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&!RESET_B&!Q";
      value : 308.894;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&!RESET_B&!Q";
      value : 309.23;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&!RESET_B&!Q";
      value : 319.355;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 328.846;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&!Q";
      value : 321.861;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&!Q";
      value : 321.524;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&!Q";
      value : 328.509;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&!Q";
      value : 324.834;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&!Q";
      value : 324.784;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&!Q";
      value : 322.045;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&!Q";
      value : 322.095;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&!Q";
      value : 351.072;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&!Q";
      value : 351.022;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&!Q";
      value : 350.622;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&!Q";
      value : 350.672;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&!Q";
      value : 357.487;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&!Q";
      value : 347.362;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&!Q";
      value : 347.699;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&!Q";
      value : 357.824;
    }
    leakage_power () {
      when : "CLK&D&!SI&!SE&RESET_B&Q";
      value : 335.387;
    }
    leakage_power () {
      when : "CLK&!D&!SI&!SE&RESET_B&Q";
      value : 368.985;
    }
    leakage_power () {
      when : "CLK&!D&SI&!SE&RESET_B&Q";
      value : 368.648;
    }
    leakage_power () {
      when : "CLK&D&SI&!SE&RESET_B&Q";
      value : 335.05;
    }
    leakage_power () {
      when : "CLK&D&SI&SE&RESET_B&Q";
      value : 338.31;
    }
    leakage_power () {
      when : "CLK&!D&SI&SE&RESET_B&Q";
      value : 338.36;
    }
    leakage_power () {
      when : "CLK&!D&!SI&SE&RESET_B&Q";
      value : 362.234;
    }
    leakage_power () {
      when : "CLK&D&!SI&SE&RESET_B&Q";
      value : 362.184;
    }
    leakage_power () {
      when : "!CLK&D&!SI&SE&RESET_B&Q";
      value : 372.409;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&SE&RESET_B&Q";
      value : 372.459;
    }
    leakage_power () {
      when : "!CLK&!D&SI&SE&RESET_B&Q";
      value : 271.687;
    }
    leakage_power () {
      when : "!CLK&D&SI&SE&RESET_B&Q";
      value : 271.636;
    }
    leakage_power () {
      when : "!CLK&D&SI&!SE&RESET_B&Q";
      value : 268.376;
    }
    leakage_power () {
      when : "!CLK&!D&SI&!SE&RESET_B&Q";
      value : 378.873;
    }
    leakage_power () {
      when : "!CLK&!D&!SI&!SE&RESET_B&Q";
      value : 379.21;
    }
    leakage_power () {
      when : "!CLK&D&!SI&!SE&RESET_B&Q";
      value : 268.713;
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
            "0.191528, 0.320272, 0.402055, 0.534456, 0.754935, 1.1219, 1.73352", \
            "0.225181, 0.353967, 0.435781, 0.568258, 0.78891, 1.15605, 1.76764", \
            "0.253242, 0.382045, 0.463859, 0.596348, 0.817063, 1.18441, 1.79601", \
            "0.294612, 0.423435, 0.505232, 0.637702, 0.858381, 1.2257, 1.83733", \
            "0.350837, 0.479698, 0.561482, 0.693937, 0.91463, 1.28201, 1.8937", \
            "0.421332, 0.55025, 0.632029, 0.76446, 0.985134, 1.35249, 1.96436", \
            "0.497989, 0.626977, 0.708757, 0.841159, 1.0618, 1.42912, 2.04106" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0344651, 0.194307, 0.306663, 0.495051, 0.81071, 1.33929, 2.22082", \
            "0.0344609, 0.194306, 0.30667, 0.49506, 0.81071, 1.33929, 2.22081", \
            "0.0344614, 0.194307, 0.306662, 0.495062, 0.810706, 1.3393, 2.22082", \
            "0.0344537, 0.194309, 0.306674, 0.495058, 0.810714, 1.33929, 2.22083", \
            "0.0344911, 0.19431, 0.306672, 0.495066, 0.810707, 1.33929, 2.22081", \
            "0.034588, 0.194347, 0.306697, 0.495079, 0.810714, 1.3393, 2.22084", \
            "0.034869, 0.194425, 0.306734, 0.495116, 0.810718, 1.33931, 2.22085" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158198, 0.268891, 0.318932, 0.387846, 0.48995, 0.648276, 0.905543", \
            "0.191089, 0.30168, 0.351743, 0.420725, 0.522977, 0.681447, 0.93867", \
            "0.218151, 0.328441, 0.378476, 0.447469, 0.549792, 0.708488, 0.965705", \
            "0.258432, 0.368171, 0.418142, 0.487091, 0.589385, 0.748067, 1.00528", \
            "0.313683, 0.422517, 0.472378, 0.541275, 0.643564, 0.802238, 1.0595", \
            "0.383815, 0.49156, 0.541214, 0.610025, 0.712274, 0.870937, 1.12826", \
            "0.460919, 0.569497, 0.618961, 0.687716, 0.790001, 0.948686, 1.20603" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393444, 0.133632, 0.176984, 0.243039, 0.355816, 0.551343, 0.888213", \
            "0.0392814, 0.13356, 0.176935, 0.243006, 0.355804, 0.551369, 0.88821", \
            "0.0390641, 0.13338, 0.176799, 0.2429, 0.355733, 0.551335, 0.888207", \
            "0.0388787, 0.133034, 0.176539, 0.24274, 0.35566, 0.551319, 0.888201", \
            "0.0387496, 0.132487, 0.17612, 0.242473, 0.355567, 0.551289, 0.888202", \
            "0.039675, 0.131687, 0.175469, 0.242089, 0.355388, 0.551218, 0.888217", \
            "0.044401, 0.131849, 0.175355, 0.242057, 0.355527, 0.551332, 0.888349" \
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
            "0.345532, 0.462368, 0.506262, 0.567834, 0.662822, 0.816592, 1.07223", \
            "0.376373, 0.493225, 0.53717, 0.598848, 0.694043, 0.848222, 1.10385", \
            "0.41047, 0.527296, 0.571254, 0.632953, 0.728175, 0.882389, 1.13802", \
            "0.481256, 0.598039, 0.64201, 0.703732, 0.798986, 0.953245, 1.20888", \
            "0.623859, 0.74059, 0.784521, 0.846247, 0.941525, 1.09582, 1.35147", \
            "0.868628, 0.994261, 1.03867, 1.10068, 1.19603, 1.3503, 1.60592", \
            "1.22707, 1.37001, 1.41588, 1.47906, 1.57522, 1.72988, 1.98582" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0819924, 0.153159, 0.183825, 0.237706, 0.34525, 0.542487, 0.883646", \
            "0.0820096, 0.153151, 0.183792, 0.237692, 0.345248, 0.5425, 0.883658", \
            "0.0820178, 0.153168, 0.183797, 0.237663, 0.345256, 0.542497, 0.88366", \
            "0.0820364, 0.153305, 0.183884, 0.237721, 0.34523, 0.542489, 0.883649", \
            "0.08355, 0.153874, 0.184072, 0.237758, 0.345246, 0.542502, 0.883673", \
            "0.109629, 0.166995, 0.192125, 0.241639, 0.346982, 0.543158, 0.883841", \
            "0.151203, 0.190837, 0.207151, 0.249312, 0.35107, 0.545554, 0.885311" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304318, 0.0307105, 0.0308069, 0.0308877, 0.0309664, 0.031084, 0.0311458", \
            "0.030061, 0.0303415, 0.0304339, 0.030527, 0.0306135, 0.030658, 0.0307233", \
            "0.0300134, 0.030295, 0.0303875, 0.0304849, 0.0305726, 0.0306723, 0.0307316", \
            "0.0301926, 0.0304718, 0.0305609, 0.0306524, 0.0307441, 0.0308246, 0.0308911", \
            "0.0308632, 0.0311388, 0.0312232, 0.0313131, 0.0313979, 0.0314928, 0.0315689", \
            "0.0325394, 0.0328085, 0.0328872, 0.0329697, 0.0330462, 0.0331111, 0.033264", \
            "0.0362708, 0.036529, 0.0366033, 0.0366804, 0.0367437, 0.0368277, 0.0369039" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270554, 0.02737, 0.0274197, 0.0274385, 0.0274569, 0.0275239, 0.0275485", \
            "0.0266291, 0.02694, 0.0269867, 0.0270179, 0.0270371, 0.0270327, 0.0270502", \
            "0.0264887, 0.0267959, 0.0268462, 0.0268846, 0.026915, 0.0269475, 0.0269659", \
            "0.0265187, 0.0268142, 0.0268675, 0.0269083, 0.0269431, 0.0269751, 0.0270002", \
            "0.0269777, 0.0272514, 0.0273095, 0.0273543, 0.0273908, 0.0274214, 0.0274527", \
            "0.028398, 0.0286265, 0.0286893, 0.0287405, 0.0287812, 0.0288166, 0.0288579", \
            "0.0319074, 0.0320449, 0.0321089, 0.0321646, 0.0322115, 0.0322478, 0.032282" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00242612;
      rise_capacitance : 0.0024516;
      fall_capacitance : 0.00240063;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.15938, 0.302789, 0.429349, 0.509681");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.379524, 0.448527, 0.655539, 0.916873");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0120412, 0.0116834, 0.0116002, 0.0116986, 0.0122248, 0.0136781, 0.0171022");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0154537, 0.0151247, 0.0150564, 0.0151707, 0.0157067, 0.0171379, 0.0204857");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00207384;
      rise_capacitance : 0.00222998;
      fall_capacitance : 0.00191771;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.159297, 0.341496, 0.513949, 0.621988", \
            "0.0233177, 0.211597, 0.381861, 0.475173", \
            "-0.0512164, 0.138336, 0.3325, 0.412726", \
            "-0.108281, 0.0825035, 0.303317, 0.406582" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.305075, 0.52086, 0.870056, 1.35469", \
            "0.158229, 0.373627, 0.716757, 1.13902", \
            "0.117307, 0.330129, 0.664793, 1.0818", \
            "0.125442, 0.337284, 0.67003, 1.09354" \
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
            "-0.00642271, 0.167699, 0.482188, 1.00827", \
            "0.0806761, 0.059058, 0.219016, 0.504295", \
            "0.143449, 0.050774, 0.134684, 0.361765", \
            "0.194389, 0.0762445, 0.0973506, 0.29146" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0898087, -0.280712, -0.46342, -0.674324", \
            "-0.0500188, -0.245089, -0.442312, -0.674154", \
            "-0.0489864, -0.250998, -0.478907, -0.731127", \
            "-0.0709651, -0.274569, -0.543265, -0.822083" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00197571;
      rise_capacitance : 0.00198762;
      fall_capacitance : 0.0019638;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.164915, 0.343489, 0.517157, 0.624605", \
            "0.0282363, 0.214312, 0.384279, 0.478604", \
            "-0.0466617, 0.141019, 0.334145, 0.414877", \
            "-0.103009, 0.0844633, 0.305581, 0.409352" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.298274, 0.519366, 0.869254, 1.35338", \
            "0.151202, 0.372722, 0.715548, 1.13902", \
            "0.111613, 0.328788, 0.664793, 1.0818", \
            "0.12017, 0.337284, 0.667767, 1.09354" \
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
            "-0.0108581, 0.166702, 0.481386, 1.00827", \
            "0.0764602, 0.0563424, 0.216598, 0.504295", \
            "0.138894, 0.0467504, 0.133039, 0.359614", \
            "0.189117, 0.0723248, 0.095087, 0.29146" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0830077, -0.278719, -0.462618, -0.674324", \
            "-0.0436948, -0.243279, -0.441103, -0.674154", \
            "-0.0432931, -0.249656, -0.477262, -0.728976", \
            "-0.0639358, -0.274569, -0.543265, -0.822083" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00356258;
      rise_capacitance : 0.00359184;
      fall_capacitance : 0.00353333;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.190049, 0.329539, 0.407277, 0.470215", \
            "0.0535321, 0.193493, 0.270633, 0.332798", \
            "-0.021611, 0.114194, 0.191029, 0.253525", \
            "-0.0784065, 0.0550655, 0.131279, 0.193291" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.356821, 0.52933, 0.665535, 0.82348", \
            "0.209523, 0.381774, 0.51727, 0.67587", \
            "0.167408, 0.339517, 0.473972, 0.630013", \
            "0.176404, 0.347083, 0.479883, 0.636492" \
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
            "-0.0356965, -0.173591, -0.244463, -0.294891", \
            "0.051867, -0.0839635, -0.158195, -0.216154", \
            "0.113843, -0.0189687, -0.0923278, -0.150259", \
            "0.162757, 0.0331278, -0.0407326, -0.0991109" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.141555, -0.314591, -0.449785, -0.606287", \
            "-0.0999077, -0.27134, -0.404833, -0.559225", \
            "-0.0990878, -0.269775, -0.403236, -0.556867", \
            "-0.118413, -0.288288, -0.421028, -0.575552" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00746892;
      rise_capacitance : 0.00758927;
      fall_capacitance : 0.00734857;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00540509, 0.107326, 0.250077, 0.577503", \
            "-0.169211, -0.0518164, 0.0614742, 0.229877", \
            "-0.268702, -0.148682, -0.0425635, 0.0771128", \
            "-0.347275, -0.229113, -0.124515, -0.0172295" \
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
            "0.0598129, -0.0390681, -0.0904703, -0.103866", \
            "0.202939, 0.099792, 0.0437095, 0.0291417", \
            "0.293753, 0.19026, 0.129749, 0.112207", \
            "0.368363, 0.26831, 0.203743, 0.18066" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.291407, 0.677542, 1.10792, 1.63984");
        }
      }
    }
  }
}
