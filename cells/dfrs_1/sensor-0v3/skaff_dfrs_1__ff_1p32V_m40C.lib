/* skaff_dfrs_1 at ff_1p32V_m40C: characterized by skaff with ngspice (mos_ff, 1.32 V, -40 C), netlist: Magic extraction (C) of the drawn cell, sized for sensor-0v3. */
/* provenance cdl=3474c7a3edc779a4 code=20189e250f0ec5c0 lef=f458e218f48fcc13 models=e96709918b854933 netlist=4ae418859faf1239 settings=2e740ae609b9dc0a simulator=4ba45d2dac783167 spec=481649443e096631 figures=126f85ef95b7f81b */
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
    area : 76.2048;
    cell_leakage_power : 889.123;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SET_B&Q";
      value : 766.685;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SET_B&Q";
      value : 683.361;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SET_B&Q";
      value : 876.939;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SET_B&Q";
      value : 893.655;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SET_B&Q";
      value : 738.244;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SET_B&Q";
      value : 654.92;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SET_B&Q";
      value : 848.499;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SET_B&Q";
      value : 865.214;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&Q";
      value : 1026.01;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&Q";
      value : 785.383;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&Q";
      value : 978.924;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&Q";
      value : 995.639;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SET_B&!Q";
      value : 985.619;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SET_B&!Q";
      value : 984.753;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SET_B&!Q";
      value : 747.139;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SET_B&!Q";
      value : 936.136;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SET_B&!Q";
      value : 1001.04;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SET_B&!Q";
      value : 914.142;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SET_B&!Q";
      value : 1049.65;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SET_B&!Q";
      value : 1050.52;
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
            "0.12533, 0.20919, 0.260585, 0.344646, 0.484136, 0.716176, 1.10275", \
            "0.154365, 0.238255, 0.289658, 0.373749, 0.513327, 0.745509, 1.13207", \
            "0.174298, 0.258206, 0.309601, 0.393686, 0.533264, 0.76547, 1.15203", \
            "0.201508, 0.285439, 0.336822, 0.420897, 0.560465, 0.792693, 1.17926", \
            "0.235801, 0.319768, 0.371144, 0.455208, 0.594766, 0.826976, 1.21359", \
            "0.272931, 0.356907, 0.408273, 0.492316, 0.631859, 0.864052, 1.25075", \
            "0.300125, 0.384041, 0.435401, 0.519428, 0.658939, 0.891102, 1.27783" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022569, 0.124062, 0.195528, 0.315438, 0.517314, 0.854439, 1.41714", \
            "0.022573, 0.124065, 0.195526, 0.315435, 0.517314, 0.854447, 1.41714", \
            "0.0225752, 0.124067, 0.195534, 0.315443, 0.517314, 0.85445, 1.41714", \
            "0.0225879, 0.124073, 0.19553, 0.31544, 0.517315, 0.854446, 1.41714", \
            "0.0226016, 0.124102, 0.195551, 0.315452, 0.517318, 0.854437, 1.41714", \
            "0.022698, 0.124146, 0.195576, 0.315464, 0.517323, 0.85445, 1.41716", \
            "0.023, 0.124189, 0.195609, 0.315473, 0.517305, 0.854431, 1.41713" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0995759, 0.167554, 0.199714, 0.24453, 0.312018, 0.417611, 0.589339", \
            "0.127796, 0.19554, 0.227686, 0.272517, 0.340081, 0.445812, 0.617531", \
            "0.147197, 0.214663, 0.246767, 0.291573, 0.359122, 0.464857, 0.636572", \
            "0.173975, 0.24105, 0.273097, 0.31788, 0.385416, 0.491153, 0.662871", \
            "0.208143, 0.274876, 0.306832, 0.351555, 0.419066, 0.524781, 0.696532", \
            "0.245566, 0.312966, 0.344857, 0.389563, 0.457098, 0.562843, 0.734612", \
            "0.273588, 0.344512, 0.376612, 0.421499, 0.489217, 0.595076, 0.766932" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228264, 0.0840613, 0.11419, 0.160799, 0.239565, 0.375238, 0.607163", \
            "0.022679, 0.0839166, 0.114073, 0.160736, 0.239544, 0.375201, 0.607151", \
            "0.0226641, 0.0837288, 0.113919, 0.160621, 0.239475, 0.375165, 0.607153", \
            "0.0227331, 0.0834825, 0.11373, 0.16049, 0.239406, 0.375166, 0.60715", \
            "0.0234583, 0.0832195, 0.113458, 0.160311, 0.239311, 0.375134, 0.607155", \
            "0.026079, 0.083528, 0.113558, 0.160367, 0.239427, 0.375206, 0.607174", \
            "0.031447, 0.085993, 0.115192, 0.161498, 0.240245, 0.375814, 0.607556" \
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
            "0.199346, 0.279211, 0.308633, 0.349977, 0.413659, 0.51661, 0.687304", \
            "0.224929, 0.304779, 0.334215, 0.37559, 0.439345, 0.542408, 0.713075", \
            "0.252763, 0.332582, 0.362022, 0.403405, 0.467176, 0.570252, 0.740926", \
            "0.30882, 0.388736, 0.418153, 0.459528, 0.523296, 0.626391, 0.79706", \
            "0.399697, 0.484937, 0.514598, 0.55615, 0.619972, 0.723028, 0.893674", \
            "0.533404, 0.626818, 0.656969, 0.698842, 0.762911, 0.866149, 1.03704", \
            "0.742331, 0.843029, 0.873633, 0.9158, 0.979976, 1.0831, 1.25371" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522491, 0.105119, 0.127003, 0.163995, 0.236559, 0.371057, 0.604628", \
            "0.0522556, 0.10515, 0.127027, 0.164012, 0.236571, 0.371063, 0.604629", \
            "0.0522618, 0.105299, 0.127153, 0.164092, 0.236593, 0.371072, 0.604625", \
            "0.0538865, 0.106109, 0.127682, 0.164379, 0.236701, 0.371114, 0.604633", \
            "0.0659738, 0.111925, 0.131418, 0.166324, 0.237595, 0.371437, 0.604718", \
            "0.082123, 0.121789, 0.137681, 0.169598, 0.239349, 0.372606, 0.605559", \
            "0.099502, 0.135213, 0.145541, 0.173373, 0.241014, 0.373221, 0.605836" \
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
            "0.230878, 0.324634, 0.376477, 0.460135, 0.599503, 0.831468, 1.21801", \
            "0.262842, 0.356609, 0.408465, 0.492153, 0.631597, 0.86368, 1.25022", \
            "0.295484, 0.389253, 0.44111, 0.5248, 0.664251, 0.896358, 1.2829", \
            "0.35529, 0.449073, 0.500915, 0.584598, 0.724058, 0.95619, 1.34274", \
            "0.44637, 0.540517, 0.592309, 0.675958, 0.815413, 1.04755, 1.43414", \
            "0.576106, 0.671109, 0.72281, 0.806398, 0.945821, 1.17795, 1.56459", \
            "0.766011, 0.863132, 0.914691, 0.998159, 1.13751, 1.36961, 1.75627" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029278, 0.132125, 0.20018, 0.316884, 0.517406, 0.85472, 1.41746", \
            "0.0292794, 0.132128, 0.20018, 0.316877, 0.517412, 0.854726, 1.41746", \
            "0.0292847, 0.132128, 0.200187, 0.316885, 0.517411, 0.854731, 1.41745", \
            "0.0294056, 0.132196, 0.20022, 0.316901, 0.517406, 0.854725, 1.41746", \
            "0.0301494, 0.132516, 0.200366, 0.316942, 0.517412, 0.854725, 1.41745", \
            "0.031723, 0.133194, 0.200655, 0.317025, 0.517429, 0.854733, 1.41746", \
            "0.034978, 0.134738, 0.201287, 0.317218, 0.51747, 0.854731, 1.41746" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0385934, 0.038887, 0.0390018, 0.0391148, 0.0392173, 0.0392601, 0.0393464", \
            "0.0382349, 0.0385322, 0.0386455, 0.0387648, 0.0388793, 0.0389617, 0.0390294", \
            "0.0385209, 0.0388172, 0.0389277, 0.0390445, 0.0391576, 0.0392664, 0.0393369", \
            "0.0395154, 0.0398089, 0.0399157, 0.0400261, 0.0401355, 0.0402205, 0.0402883", \
            "0.0420151, 0.0423027, 0.0424032, 0.0425086, 0.0426139, 0.0427174, 0.0427759", \
            "0.0475705, 0.0478444, 0.0479377, 0.0480357, 0.0481317, 0.0482299, 0.0483558", \
            "0.0592849, 0.0595329, 0.0596198, 0.0597103, 0.0598022, 0.0598872, 0.0599959" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037115, 0.0373979, 0.0374513, 0.0374854, 0.0375133, 0.037498, 0.037538", \
            "0.0366244, 0.0369016, 0.0369576, 0.0370021, 0.0370398, 0.0370637, 0.037083", \
            "0.0367563, 0.0370199, 0.0370795, 0.0371274, 0.0371653, 0.0372083, 0.0372264", \
            "0.0375339, 0.0377702, 0.0378353, 0.0378858, 0.0379266, 0.0379604, 0.0379814", \
            "0.0397849, 0.0399565, 0.0400264, 0.0400833, 0.0401292, 0.04017, 0.0402012", \
            "0.0451808, 0.0452084, 0.0452769, 0.045337, 0.0453867, 0.0454313, 0.0454725", \
            "0.0570246, 0.0567901, 0.0568426, 0.0568974, 0.0569465, 0.0569926, 0.0570441" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00264025;
      rise_capacitance : 0.00268459;
      fall_capacitance : 0.0025959;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0994622, 0.208093, 0.263398, 0.276539");
        }
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.219492, 0.317753, 0.48825, 0.711808");
        }
      }
      internal_power () {
        rise_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.014953, 0.0145715, 0.0147593, 0.0155757, 0.0177893, 0.0229341, 0.0340776");
        }
        fall_power (passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0189406, 0.0186658, 0.0189232, 0.0198354, 0.0221363, 0.0273477, 0.038605");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00239126;
      rise_capacitance : 0.00315028;
      fall_capacitance : 0.00163223;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0337175, 0.167463, 0.230386, 0.258586", \
            "-0.0548706, 0.0886487, 0.143103, 0.15711", \
            "-0.0918983, 0.0672707, 0.137305, 0.139486", \
            "-0.100492, 0.0646563, 0.156039, 0.17612" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.144606, 0.329975, 0.538503, 0.826743", \
            "0.0488688, 0.239853, 0.440917, 0.697976", \
            "0.0490583, 0.245959, 0.461378, 0.72935", \
            "0.085877, 0.295118, 0.533039, 0.820963" \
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
            "0.0141754, 0.0965694, 0.280792, 0.595465", \
            "0.0909064, 0.0580643, 0.146291, 0.326085", \
            "0.125986, 0.0608452, 0.122524, 0.28599", \
            "0.143049, 0.0605945, 0.108453, 0.280231" \
          );
        }
        fall_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0188131, -0.121719, -0.197247, -0.29614", \
            "-0.00300506, -0.141046, -0.240971, -0.372209", \
            "-0.015892, -0.188644, -0.314332, -0.468263", \
            "-0.0535926, -0.253368, -0.41461, -0.590308" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00590224;
      rise_capacitance : 0.00559192;
      fall_capacitance : 0.00621255;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.00622634, 0.0872099, 0.217695, 0.504505", \
            "-0.116568, -0.0296199, 0.0473399, 0.178932", \
            "-0.166522, -0.0810741, -0.00974075, 0.0679286", \
            "-0.190008, -0.105685, -0.0373953, 0.0322699" \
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
            "0.0360352, -0.0262176, -0.048477, -0.0453762", \
            "0.133494, 0.0670467, 0.0431617, 0.04552", \
            "0.17942, 0.112541, 0.0854053, 0.0887238", \
            "0.203215, 0.137415, 0.108453, 0.11158" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.17776, 0.434899, 0.685977, 1.02307");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.00153968;
      rise_capacitance : 0.00154842;
      fall_capacitance : 0.00153094;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.156729, 0.281823, 0.356594, 0.417282", \
            "0.0608807, 0.18521, 0.258861, 0.316097", \
            "0.0389241, 0.162796, 0.235812, 0.29227", \
            "0.0550601, 0.179887, 0.250782, 0.307569" \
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
            "-0.0547824, -0.176692, -0.242372, -0.286449", \
            "0.0248408, -0.0938885, -0.156784, -0.199195", \
            "0.0522831, -0.0650231, -0.125884, -0.166562", \
            "0.0564679, -0.0596463, -0.118537, -0.158758" \
          );
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.188988, 0.429285, 0.655997, 0.932543");
        }
      }
    }
  }
}
