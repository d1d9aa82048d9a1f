/* Written by python -m relevo.liberty from build/char/typ_1p20V_3p30V_25C; do not edit. */
/* Delays are taken at 50 % of each pin's own swing and transitions from 20 % to 80 %. Time is in ns, capacitance in pF, energy in pJ and leakage in pW. */
library (relevo_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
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
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VDDL, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  cell (HVINV_X1) {
    area : 7.8624;
    cell_leakage_power : 0.465137;
    leakage_power () {
      when : "A";
      value : 0.537119;
    }
    leakage_power () {
      when : "!A";
      value : 0.393155;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00504922;
      rise_capacitance : 0.00505012;
      fall_capacitance : 0.00504831;
      max_transition : 4;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0278579, 0.0531425, 0.0938349, 0.167401, 0.307735, 0.587722, 1.14733", \
            "0.0333467, 0.0575398, 0.098659, 0.172721, 0.3135, 0.593804, 1.15359", \
            "0.0490164, 0.0748158, 0.114441, 0.187963, 0.328759, 0.609277, 1.16927", \
            "0.0773643, 0.112277, 0.158682, 0.230422, 0.369241, 0.648621, 1.20808", \
            "0.153947, 0.206712, 0.273313, 0.370387, 0.519587, 0.792389, 1.34596", \
            "0.316372, 0.396655, 0.495486, 0.632723, 0.837978, 1.16884, 1.71773", \
            "0.668171, 0.786695, 0.933277, 1.13477, 1.42649, 1.8733, 2.58486" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0185962, 0.0325588, 0.0553826, 0.0970635, 0.176863, 0.336263, 0.65496", \
            "0.0230313, 0.0369024, 0.059917, 0.101755, 0.181642, 0.341059, 0.659784", \
            "0.025614, 0.0467351, 0.0723714, 0.114079, 0.193827, 0.353196, 0.67185", \
            "0.0220851, 0.0529017, 0.0913804, 0.144022, 0.224595, 0.383267, 0.701417", \
            "-0.00954176, 0.0398273, 0.100877, 0.184919, 0.30642, 0.48941, 0.804744", \
            "-0.114814, -0.0405408, 0.0517789, 0.179417, 0.363911, 0.640199, 1.05494", \
            "-0.400496, -0.293397, -0.1583, 0.0297996, 0.302593, 0.712154, 1.3226" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0227883, 0.0545353, 0.110156, 0.213615, 0.412635, 0.810723, 1.60691", \
            "0.0226865, 0.0550219, 0.110807, 0.213982, 0.412829, 0.810824, 1.60695", \
            "0.0334707, 0.0584844, 0.111057, 0.214223, 0.412997, 0.810843, 1.60701", \
            "0.0485234, 0.0808088, 0.125621, 0.218175, 0.41291, 0.81091, 1.60697", \
            "0.0894575, 0.133413, 0.19094, 0.28214, 0.447727, 0.815099, 1.60697", \
            "0.166614, 0.231716, 0.311399, 0.426395, 0.61637, 0.945497, 1.64949", \
            "0.317602, 0.413723, 0.53398, 0.697702, 0.937917, 1.3367, 2.01761" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0117021, 0.0286777, 0.0581189, 0.112949, 0.21852, 0.42971, 0.852149", \
            "0.0139049, 0.0287063, 0.0586285, 0.113654, 0.218938, 0.429939, 0.852231", \
            "0.0248109, 0.0401379, 0.0629941, 0.114455, 0.219179, 0.430068, 0.852348", \
            "0.0437849, 0.0657528, 0.0928119, 0.134907, 0.224934, 0.430122, 0.852292", \
            "0.0916418, 0.129138, 0.171584, 0.229544, 0.31777, 0.479609, 0.85925", \
            "0.184373, 0.247059, 0.316875, 0.406851, 0.532492, 0.727187, 1.048", \
            "0.367999, 0.468779, 0.58404, 0.730729, 0.927325, 1.20743, 1.62848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0387781, 0.0415647, 0.0430901, 0.0439227, 0.044378, 0.0446204, 0.0447451", \
            "0.0376351, 0.0393392, 0.041086, 0.042577, 0.0435772, 0.0441758, 0.0445057", \
            "0.0412826, 0.0405698, 0.0408645, 0.0416466, 0.0427012, 0.0435519, 0.0441089", \
            "0.0533924, 0.0506713, 0.0477766, 0.0458921, 0.0448089, 0.0444185, 0.0444049", \
            "0.0980511, 0.0922329, 0.0856851, 0.0778423, 0.0692757, 0.0609851, 0.0544418", \
            "0.213906, 0.204821, 0.193142, 0.178043, 0.15901, 0.135401, 0.109866", \
            "0.495276, 0.483115, 0.466394, 0.442293, 0.408428, 0.363091, 0.305883" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0111716, -0.0094688, -0.00868985, -0.00829319, -0.00808883, -0.0079824, -0.00792672", \
            "-0.0117432, -0.0103943, -0.0093837, -0.00873617, -0.00834162, -0.00811595, -0.00799548", \
            "-0.00863828, -0.00889448, -0.00870554, -0.0084159, -0.00818801, -0.00804088, -0.00795745", \
            "0.00307069, 0.000357919, -0.00187069, -0.00364115, -0.00501272, -0.00606352, -0.00680766", \
            "0.0477645, 0.0416346, 0.0345474, 0.0265965, 0.0184332, 0.010727, 0.00426908", \
            "0.163781, 0.154696, 0.142609, 0.126245, 0.105415, 0.0813787, 0.0572917", \
            "0.445439, 0.43364, 0.416899, 0.392049, 0.35576, 0.305621, 0.245026" \
          );
        }
      }
    }
  }
  cell (HVTAP) {
    area : 5.2416;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (HVFILL1) {
    area : 2.6208;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (LSXC_X1) {
    area : 26.2080;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.2);
    output_voltage_range (3, 3.3);
    cell_leakage_power : 13.9468;
    leakage_power () {
      when : "A";
      value : 18.5424;
    }
    leakage_power () {
      when : "!A";
      value : 9.35111;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      capacitance : 0.00590598;
      rise_capacitance : 0.00590414;
      fall_capacitance : 0.00590782;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + !VDDL + VSS";
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.31822, 0.354592, 0.399457, 0.469378, 0.604697, 0.88106, 1.43852", \
            "0.358209, 0.394344, 0.438964, 0.50893, 0.644388, 0.920795, 1.4783", \
            "0.401287, 0.437263, 0.481761, 0.551865, 0.687315, 0.963821, 1.52143", \
            "0.496592, 0.532567, 0.577105, 0.647148, 0.782562, 1.05903, 1.61663", \
            "0.701065, 0.736922, 0.781412, 0.851375, 0.986741, 1.26299, 1.82036", \
            "1.12062, 1.15561, 1.19963, 1.26925, 1.40408, 1.67949, 2.23606", \
            "1.92913, 1.96405, 2.00793, 2.077, 2.21039, 2.48376, 3.03829" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.48052, 0.513559, 0.555317, 0.615994, 0.712622, 0.889218, 1.23595", \
            "0.504293, 0.537084, 0.578793, 0.639514, 0.736191, 0.912842, 1.25959", \
            "0.535417, 0.568079, 0.6098, 0.670567, 0.767215, 0.943842, 1.29061", \
            "0.59868, 0.631437, 0.673027, 0.733772, 0.830437, 1.00706, 1.35382", \
            "0.703219, 0.735925, 0.777632, 0.838273, 0.934892, 1.11153, 1.4583", \
            "0.85489, 0.887628, 0.929375, 0.990169, 1.08687, 1.26362, 1.6104", \
            "1.07457, 1.10739, 1.14911, 1.20985, 1.30658, 1.48337, 1.83042" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0615913, 0.089304, 0.131646, 0.220469, 0.412756, 0.810125, 1.60629", \
            "0.0616769, 0.089372, 0.131586, 0.220813, 0.413043, 0.810256, 1.60636", \
            "0.0613296, 0.0894726, 0.131637, 0.220708, 0.413029, 0.810285, 1.60636", \
            "0.0607866, 0.0889196, 0.131402, 0.220643, 0.41303, 0.810275, 1.60636", \
            "0.0600556, 0.0882804, 0.130793, 0.220393, 0.412996, 0.810273, 1.60637", \
            "0.0565653, 0.0850184, 0.128631, 0.21947, 0.412903, 0.810256, 1.60635", \
            "0.0582917, 0.0866892, 0.130443, 0.220532, 0.412948, 0.81021, 1.60637" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0505683, 0.0751335, 0.107515, 0.160732, 0.2627, 0.479522, 0.933253", \
            "0.0505049, 0.0753258, 0.108441, 0.161195, 0.263189, 0.479928, 0.933361", \
            "0.0505737, 0.0754923, 0.108321, 0.161324, 0.263272, 0.479844, 0.933355", \
            "0.0504501, 0.0753513, 0.10847, 0.161371, 0.263372, 0.479849, 0.933376", \
            "0.050488, 0.0753043, 0.10819, 0.161537, 0.263377, 0.479756, 0.933357", \
            "0.0506871, 0.0757961, 0.10857, 0.161294, 0.263669, 0.479964, 0.933379", \
            "0.05109, 0.0757941, 0.108843, 0.161485, 0.263588, 0.480354, 0.933907" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.14974, 0.143718, 0.138753, 0.133965, 0.129798, 0.126812, 0.125046", \
            "0.149358, 0.143211, 0.137979, 0.1331, 0.129183, 0.126307, 0.124616", \
            "0.150006, 0.143882, 0.138617, 0.133847, 0.129946, 0.127142, 0.125532", \
            "0.15508, 0.148997, 0.143851, 0.139076, 0.135153, 0.13232, 0.13073", \
            "0.17086, 0.164963, 0.159944, 0.155165, 0.151143, 0.148068, 0.146307", \
            "0.208098, 0.202681, 0.198019, 0.193107, 0.18848, 0.184482, 0.181859", \
            "0.281778, 0.276005, 0.270766, 0.265051, 0.259022, 0.253064, 0.248391" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.161807, 0.156602, 0.152585, 0.14987, 0.147942, 0.146437, 0.145305", \
            "0.15727, 0.152007, 0.148009, 0.145248, 0.143257, 0.141755, 0.140647", \
            "0.155752, 0.150479, 0.14646, 0.143689, 0.141674, 0.140171, 0.139065", \
            "0.15597, 0.150699, 0.146681, 0.143881, 0.141868, 0.140355, 0.139261", \
            "0.159107, 0.153824, 0.149795, 0.146971, 0.144925, 0.143414, 0.142333", \
            "0.165127, 0.159798, 0.155685, 0.152781, 0.150708, 0.149174, 0.14809", \
            "0.174982, 0.169643, 0.165506, 0.162568, 0.160441, 0.158901, 0.157828" \
          );
        }
      }
    }
  }
  cell (LSCA_X1) {
    area : 86.4864;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 1.2);
    output_voltage_range (3, 3.3);
    cell_leakage_power : 80.5736;
    leakage_power () {
      when : "A";
      value : 107.439;
    }
    leakage_power () {
      when : "!A";
      value : 53.7082;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      std_cell_main_rail : true;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      level_shifter_data_pin : true;
      input_signal_level : VDDL;
      capacitance : 0.00391473;
      rise_capacitance : 0.00390676;
      fall_capacitance : 0.0039227;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.2181, 1.25417, 1.30314, 1.38238, 1.52827, 1.81751, 2.39013", \
            "1.25766, 1.29377, 1.3426, 1.42193, 1.56783, 1.85708, 2.42968", \
            "1.30173, 1.33786, 1.38667, 1.46603, 1.61193, 1.90118, 2.47378", \
            "1.39325, 1.42942, 1.47825, 1.55756, 1.70351, 1.99273, 2.56534", \
            "1.5784, 1.61458, 1.66342, 1.74274, 1.88869, 2.1779, 2.75049", \
            "1.93978, 1.97594, 2.02477, 2.10412, 2.25004, 2.53929, 3.11188", \
            "2.59062, 2.62678, 2.6756, 2.75493, 2.90086, 3.19011, 3.76268" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "2.80921, 2.88752, 2.98618, 3.12427, 3.32761, 3.64222, 4.13984", \
            "2.84583, 2.92417, 3.02292, 3.16109, 3.36445, 3.67913, 4.17678", \
            "2.88335, 2.96169, 3.06044, 3.19862, 3.40196, 3.71664, 4.21429", \
            "2.96029, 3.03863, 3.13738, 3.27555, 3.47891, 3.79358, 4.29123", \
            "3.11486, 3.19319, 3.29194, 3.4301, 3.63345, 3.94812, 4.44575", \
            "3.39752, 3.47573, 3.57442, 3.71253, 3.91589, 4.23052, 4.72814", \
            "3.85417, 3.93245, 4.03114, 4.16923, 4.37259, 4.68716, 5.18475" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0511979, 0.0838511, 0.135857, 0.23361, 0.431118, 0.833306, 1.63123", \
            "0.0513188, 0.0841064, 0.135894, 0.23401, 0.43134, 0.833411, 1.6313", \
            "0.0513211, 0.0841065, 0.13605, 0.233894, 0.431348, 0.833415, 1.63131", \
            "0.0510709, 0.0841061, 0.13603, 0.233977, 0.431337, 0.833438, 1.6313", \
            "0.0510287, 0.084002, 0.136036, 0.234061, 0.431409, 0.833438, 1.63131", \
            "0.0510721, 0.0839953, 0.136051, 0.234102, 0.431335, 0.833418, 1.63131", \
            "0.0511874, 0.0840285, 0.136032, 0.233814, 0.431341, 0.833436, 1.6313" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.238272, 0.306353, 0.385116, 0.488503, 0.637449, 0.880083, 1.31134", \
            "0.238856, 0.307114, 0.385894, 0.489073, 0.637955, 0.880496, 1.31158", \
            "0.238854, 0.307113, 0.385893, 0.48907, 0.637958, 0.880491, 1.31157", \
            "0.238849, 0.307106, 0.385889, 0.489065, 0.637946, 0.880488, 1.31157", \
            "0.238835, 0.30709, 0.385868, 0.489043, 0.637922, 0.880461, 1.31155", \
            "0.238872, 0.306879, 0.385658, 0.488966, 0.637691, 0.880355, 1.31147", \
            "0.238613, 0.306683, 0.385584, 0.488866, 0.637644, 0.880189, 1.31139" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.945837, 0.941751, 0.938355, 0.93519, 0.93261, 0.930893, 0.930236", \
            "0.945805, 0.941821, 0.938178, 0.934972, 0.932515, 0.930831, 0.930186", \
            "0.946476, 0.942498, 0.938832, 0.935652, 0.933195, 0.931509, 0.930863", \
            "0.948132, 0.944162, 0.940525, 0.937308, 0.934859, 0.933167, 0.932529", \
            "0.951567, 0.947585, 0.943946, 0.940771, 0.938304, 0.936604, 0.935957", \
            "0.957689, 0.953709, 0.950055, 0.946873, 0.944414, 0.942733, 0.942087", \
            "0.968386, 0.964398, 0.960774, 0.957563, 0.955102, 0.953419, 0.95277" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.14395, 1.13213, 1.11622, 1.0943, 1.06573, 1.03266, 1.00057", \
            "1.14379, 1.13197, 1.11607, 1.09415, 1.06558, 1.03251, 1.00042", \
            "1.14389, 1.13207, 1.11617, 1.09425, 1.06568, 1.0326, 1.00052", \
            "1.14427, 1.13245, 1.11655, 1.09462, 1.06606, 1.03298, 1.00089", \
            "1.14545, 1.13363, 1.11773, 1.09581, 1.06725, 1.03417, 1.00208", \
            "1.14787, 1.13606, 1.12016, 1.09823, 1.06967, 1.0366, 1.00451", \
            "1.14887, 1.13705, 1.12115, 1.09924, 1.07068, 1.03761, 1.00552" \
          );
        }
      }
    }
  }
}
