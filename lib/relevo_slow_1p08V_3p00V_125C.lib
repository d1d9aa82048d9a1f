/* Written by python -m relevo.liberty from build/char/slow_1p08V_3p00V_125C; do not edit. */
/* Delays are taken at 50 % of each pin's own swing and transitions from 20 % to 80 %. Time is in ns, capacitance in pF, energy in pJ and leakage in pW. */
library (relevo_slow_1p08V_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VDDL, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  cell (HVINV_X1) {
    area : 7.8624;
    cell_leakage_power : 52.7029;
    leakage_power () {
      when : "A";
      value : 79.1926;
    }
    leakage_power () {
      when : "!A";
      value : 26.2132;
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
      capacitance : 0.00483618;
      rise_capacitance : 0.00483627;
      fall_capacitance : 0.00483608;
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
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0428335, 0.081499, 0.143551, 0.25768, 0.476668, 0.914389, 1.7897", \
            "0.0469423, 0.0856235, 0.149471, 0.264817, 0.48454, 0.922707, 1.79824", \
            "0.0636807, 0.100206, 0.163362, 0.279091, 0.499329, 0.93794, 1.81376", \
            "0.0912323, 0.140049, 0.204044, 0.317898, 0.5374, 0.975876, 1.85179", \
            "0.162227, 0.233258, 0.32558, 0.460725, 0.677216, 1.11086, 1.98359", \
            "0.304401, 0.409659, 0.541497, 0.729055, 1.01654, 1.47265, 2.33267", \
            "0.596023, 0.750579, 0.942928, 1.21023, 1.60461, 2.22609, 3.21184" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0242537, 0.0439267, 0.0759934, 0.135116, 0.24863, 0.47556, 0.929369", \
            "0.0310519, 0.0506531, 0.0832857, 0.142755, 0.256437, 0.483471, 0.937324", \
            "0.0400495, 0.065085, 0.0976206, 0.157185, 0.271006, 0.498024, 0.9519", \
            "0.0452956, 0.0837575, 0.130202, 0.19344, 0.30684, 0.533586, 0.98721", \
            "0.0356679, 0.0983918, 0.175016, 0.279019, 0.42645, 0.656395, 1.10823", \
            "-0.0243364, 0.0716283, 0.189903, 0.351356, 0.581266, 0.9207, 1.41967", \
            "-0.21612, -0.0743582, 0.101881, 0.344156, 0.691249, 1.20476, 1.95897" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0362364, 0.0863643, 0.174269, 0.33757, 0.65163, 1.27976, 2.53603", \
            "0.0364423, 0.0872971, 0.174743, 0.337845, 0.651724, 1.27983, 2.53605", \
            "0.0430603, 0.0874929, 0.174876, 0.338027, 0.651857, 1.27984, 2.53609", \
            "0.0641613, 0.107361, 0.182123, 0.338018, 0.651883, 1.27987, 2.53609", \
            "0.10913, 0.16966, 0.253867, 0.38678, 0.665374, 1.27988, 2.53609", \
            "0.195018, 0.280007, 0.388994, 0.556258, 0.826902, 1.35903, 2.53952", \
            "0.355067, 0.483408, 0.640828, 0.860499, 1.20131, 1.78056, 2.82" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0174051, 0.0418824, 0.0849299, 0.164933, 0.318815, 0.626591, 1.24215", \
            "0.0175941, 0.0422098, 0.0858548, 0.165318, 0.319103, 0.626756, 1.2422", \
            "0.0291512, 0.0479703, 0.0865592, 0.165967, 0.319376, 0.626858, 1.24229", \
            "0.0500288, 0.0770101, 0.110285, 0.174989, 0.319421, 0.626883, 1.24228", \
            "0.102392, 0.146905, 0.199092, 0.271143, 0.38499, 0.645181, 1.2423", \
            "0.199239, 0.274128, 0.357845, 0.467047, 0.623616, 0.868151, 1.34634", \
            "0.384851, 0.507268, 0.645563, 0.820782, 1.0576, 1.40321, 1.93486" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0334874, 0.0353226, 0.035658, 0.035802, 0.0358686, 0.0359017, 0.0359184", \
            "0.0307026, 0.032559, 0.0339054, 0.0347904, 0.0353093, 0.035601, 0.0357546", \
            "0.0312873, 0.0317844, 0.0327257, 0.0338019, 0.0346314, 0.0351808, 0.0355001", \
            "0.0361713, 0.0348801, 0.0341613, 0.0341562, 0.0345034, 0.0349595, 0.0353172", \
            "0.0558483, 0.0524534, 0.0488644, 0.0450655, 0.0416921, 0.0391346, 0.0375698", \
            "0.108693, 0.102595, 0.0953904, 0.0867104, 0.0764004, 0.0651191, 0.0548658", \
            "0.238498, 0.229808, 0.218413, 0.20297, 0.182789, 0.15725, 0.127786" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00728076, -0.00603906, -0.00585357, -0.00577673, -0.00574255, -0.00571969, -0.00570911", \
            "-0.00874121, -0.00747135, -0.00669358, -0.00624349, -0.00598453, -0.00584319, -0.00576937", \
            "-0.00829216, -0.00768708, -0.00701957, -0.00649842, -0.00614793, -0.00593685, -0.00581975", \
            "-0.00379899, -0.00472756, -0.00518984, -0.00537912, -0.00546852, -0.00553791, -0.00559508", \
            "0.0159565, 0.0125196, 0.00898943, 0.0055346, 0.0024158, -0.000239383, -0.00229103", \
            "0.0690939, 0.0633242, 0.0560786, 0.0470411, 0.0366803, 0.0259544, 0.0162009", \
            "0.199303, 0.191407, 0.180562, 0.165162, 0.144115, 0.117605, 0.0887442" \
          );
        }
      }
    }
  }
  cell (HVINV_X4) {
    area : 23.5872;
    cell_leakage_power : 209.142;
    leakage_power () {
      when : "A";
      value : 314.21;
    }
    leakage_power () {
      when : "!A";
      value : 104.075;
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
      capacitance : 0.0186686;
      rise_capacitance : 0.0186704;
      fall_capacitance : 0.0186668;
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
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0258248, 0.0388663, 0.0574157, 0.087077, 0.142334, 0.252046, 0.471022", \
            "0.0334706, 0.0435738, 0.0608159, 0.0916608, 0.148311, 0.259166, 0.478924", \
            "0.0469176, 0.0597541, 0.07667, 0.106031, 0.16234, 0.273504, 0.493751", \
            "0.0692379, 0.0862021, 0.110294, 0.146751, 0.203073, 0.312498, 0.53188", \
            "0.129247, 0.155005, 0.190415, 0.243104, 0.324425, 0.45501, 0.671881", \
            "0.254358, 0.293245, 0.346622, 0.424053, 0.539989, 0.721291, 1.01022", \
            "0.523077, 0.579679, 0.65801, 0.771803, 0.940853, 1.19947, 1.59619" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0155326, 0.0222018, 0.031522, 0.0466917, 0.0752503, 0.132079, 0.245581", \
            "0.0238745, 0.0292255, 0.0379431, 0.0535037, 0.0826378, 0.139771, 0.253419", \
            "0.0274244, 0.0370512, 0.0499124, 0.0680485, 0.0969512, 0.154171, 0.267956", \
            "0.0265512, 0.040922, 0.060435, 0.0886092, 0.1294, 0.190477, 0.30384", \
            "0.00576878, 0.0288994, 0.0606855, 0.106537, 0.173963, 0.274592, 0.423087", \
            "-0.0704577, -0.0348323, 0.0139514, 0.0843936, 0.188239, 0.344609, 0.576213", \
            "-0.283049, -0.231461, -0.159829, -0.0553461, 0.0996569, 0.334237, 0.683739" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0194462, 0.0319717, 0.0539276, 0.0947487, 0.173261, 0.330292, 0.644359", \
            "0.0193591, 0.0320399, 0.0544836, 0.0953385, 0.173655, 0.330556, 0.644479", \
            "0.0313975, 0.0399464, 0.0579791, 0.0956314, 0.173906, 0.330746, 0.644508", \
            "0.0445024, 0.0594421, 0.0817833, 0.114207, 0.181459, 0.330752, 0.644593", \
            "0.0814699, 0.102703, 0.132738, 0.178598, 0.253154, 0.380776, 0.65854", \
            "0.153978, 0.185766, 0.228802, 0.291585, 0.387836, 0.549254, 0.821098", \
            "0.295344, 0.341254, 0.406348, 0.500655, 0.639345, 0.851715, 1.19393" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.00915137, 0.0152478, 0.0259635, 0.0459545, 0.0844156, 0.161355, 0.315241", \
            "0.0108449, 0.0158099, 0.0260995, 0.0462516, 0.0854711, 0.161971, 0.315482", \
            "0.020663, 0.0272777, 0.0365287, 0.0513603, 0.0860777, 0.162423, 0.315801", \
            "0.0369461, 0.0474986, 0.0613912, 0.0805993, 0.110003, 0.172306, 0.315944", \
            "0.0787268, 0.0972338, 0.121361, 0.153061, 0.198573, 0.26836, 0.382244", \
            "0.160143, 0.191093, 0.231038, 0.284223, 0.357468, 0.462994, 0.620546", \
            "0.32282, 0.371576, 0.435953, 0.523584, 0.644623, 0.814395, 1.05305" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.108843, 0.118071, 0.124987, 0.127315, 0.128287, 0.128813, 0.129073", \
            "0.105525, 0.108276, 0.112336, 0.11706, 0.121477, 0.124834, 0.126896", \
            "0.111677, 0.111423, 0.11182, 0.113781, 0.116932, 0.120957, 0.124252", \
            "0.133833, 0.131544, 0.128726, 0.125181, 0.122845, 0.122687, 0.123909", \
            "0.216688, 0.211172, 0.203885, 0.194279, 0.18184, 0.166966, 0.153124", \
            "0.431954, 0.423485, 0.411228, 0.393272, 0.368073, 0.334365, 0.2926", \
            "0.955011, 0.943615, 0.926626, 0.900442, 0.860323, 0.800464, 0.718952" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0464751, -0.0382787, -0.033131, -0.0318544, -0.0313207, -0.0310382, -0.0308939", \
            "-0.0457999, -0.0432914, -0.0402178, -0.0371089, -0.0345759, -0.0328578, -0.0318379", \
            "-0.0412586, -0.0408929, -0.0398296, -0.0379898, -0.0357679, -0.0338204, -0.0324517", \
            "-0.0198322, -0.0220735, -0.0244917, -0.0267276, -0.0282965, -0.0291395, -0.0296", \
            "0.0632923, 0.0580689, 0.0508048, 0.0409548, 0.0286749, 0.0150921, 0.00226694", \
            "0.279127, 0.27145, 0.26005, 0.242755, 0.217276, 0.182099, 0.140004", \
            "0.80296, 0.793068, 0.777892, 0.753759, 0.715447, 0.65576, 0.570738" \
          );
        }
      }
    }
  }
  cell (HVBUF_X2) {
    area : 18.3456;
    cell_leakage_power : 157.274;
    leakage_power () {
      when : "A";
      value : 131.23;
    }
    leakage_power () {
      when : "!A";
      value : 183.319;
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
      capacitance : 0.00530114;
      rise_capacitance : 0.00530084;
      fall_capacitance : 0.00530143;
      max_transition : 4;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.109717, 0.132704, 0.167256, 0.227069, 0.338587, 0.558788, 0.997207", \
            "0.116511, 0.139518, 0.17406, 0.233908, 0.345456, 0.565614, 1.00402", \
            "0.130755, 0.153688, 0.188028, 0.247708, 0.359351, 0.579658, 1.01814", \
            "0.163305, 0.186272, 0.220053, 0.278925, 0.39016, 0.610609, 1.04939", \
            "0.211152, 0.23703, 0.272806, 0.331775, 0.442221, 0.662214, 1.10079", \
            "0.235063, 0.265249, 0.305891, 0.368537, 0.47958, 0.699385, 1.13767", \
            "0.166649, 0.202739, 0.250623, 0.322106, 0.439523, 0.664353, 1.11068" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.151113, 0.171954, 0.199141, 0.238722, 0.302497, 0.419201, 0.646889", \
            "0.155012, 0.175813, 0.203175, 0.242798, 0.306691, 0.42343, 0.651099", \
            "0.168882, 0.189554, 0.216738, 0.256365, 0.320281, 0.437038, 0.664721", \
            "0.210573, 0.230971, 0.257917, 0.297424, 0.361283, 0.478082, 0.705769", \
            "0.322782, 0.345685, 0.375288, 0.417783, 0.483852, 0.601731, 0.829213", \
            "0.526169, 0.553236, 0.587549, 0.635933, 0.707861, 0.828915, 1.05751", \
            "0.907017, 0.940215, 0.98226, 1.04089, 1.12641, 1.2611, 1.49998" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0326976, 0.0560516, 0.0973489, 0.177041, 0.333303, 0.647274, 1.27542", \
            "0.0329766, 0.0562836, 0.0975862, 0.177455, 0.333563, 0.647403, 1.27547", \
            "0.0329641, 0.0563739, 0.0977512, 0.17773, 0.333595, 0.647424, 1.27551", \
            "0.0354854, 0.0583705, 0.0986527, 0.177726, 0.333811, 0.647524, 1.27552", \
            "0.0447227, 0.0688979, 0.107349, 0.18261, 0.335942, 0.648448, 1.27556", \
            "0.0607673, 0.0864938, 0.126111, 0.197857, 0.34539, 0.653822, 1.27869", \
            "0.0874686, 0.116156, 0.158633, 0.230341, 0.372716, 0.677949, 1.30132" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.034146, 0.0496055, 0.0715663, 0.108492, 0.179096, 0.326124, 0.629991", \
            "0.0345026, 0.0500943, 0.0722802, 0.109303, 0.179634, 0.326442, 0.630122", \
            "0.0345487, 0.0503173, 0.0723514, 0.109367, 0.179903, 0.326713, 0.630216", \
            "0.0348948, 0.05067, 0.0728465, 0.109727, 0.179983, 0.326775, 0.63023", \
            "0.0466526, 0.0633652, 0.0854074, 0.12044, 0.187721, 0.3303, 0.630999", \
            "0.0651367, 0.0844823, 0.108136, 0.143678, 0.206742, 0.341772, 0.637259", \
            "0.0965769, 0.12069, 0.148918, 0.188745, 0.252729, 0.381404, 0.664929" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0500935, 0.050764, 0.05241, 0.0545824, 0.0564904, 0.0577799, 0.0585141", \
            "0.0487192, 0.0492772, 0.050766, 0.0530578, 0.0550728, 0.0563957, 0.0571292", \
            "0.0482535, 0.0487268, 0.0499782, 0.0519367, 0.054111, 0.0556186, 0.0564883", \
            "0.0525468, 0.0521226, 0.0523568, 0.0534069, 0.0552409, 0.0569021, 0.0580663", \
            "0.0753905, 0.0733856, 0.0719257, 0.0710924, 0.071113, 0.0720103, 0.0730869", \
            "0.139537, 0.134844, 0.131188, 0.12782, 0.12521, 0.123511, 0.122958", \
            "0.294612, 0.286317, 0.279156, 0.272571, 0.265974, 0.259681, 0.25499" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.109925, 0.108393, 0.107868, 0.10797, 0.108168, 0.108265, 0.108274", \
            "0.10714, 0.10561, 0.105133, 0.105258, 0.105434, 0.105551, 0.105574", \
            "0.105938, 0.104293, 0.103706, 0.103792, 0.103982, 0.104142, 0.104202", \
            "0.108944, 0.106932, 0.105903, 0.105687, 0.105817, 0.106044, 0.10618", \
            "0.133356, 0.129718, 0.126792, 0.124808, 0.123643, 0.123103, 0.122838", \
            "0.197332, 0.191898, 0.186404, 0.181595, 0.177759, 0.174984, 0.173223", \
            "0.351238, 0.344013, 0.335421, 0.326133, 0.317529, 0.31021, 0.304725" \
          );
        }
      }
    }
  }
  cell (HVTIEHI) {
    area : 7.8624;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
  }
  cell (HVTIELO) {
    area : 7.8624;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (L_LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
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
  cell (HVFILL2) {
    area : 5.2416;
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
  cell (HVFILL4) {
    area : 10.4832;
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
    cell_leakage_power : 187.263;
    leakage_power () {
      when : "A";
      value : 186.764;
    }
    leakage_power () {
      when : "!A";
      value : 187.763;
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
      capacitance : 0.00564851;
      rise_capacitance : 0.00564903;
      fall_capacitance : 0.00564799;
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
            "0.852789, 0.914868, 0.991263, 1.10361, 1.31027, 1.73609, 2.60275", \
            "0.890839, 0.953074, 1.02958, 1.14201, 1.34871, 1.77449, 2.64123", \
            "0.929752, 0.991738, 1.06843, 1.18082, 1.38769, 1.81361, 2.68042", \
            "1.01494, 1.07698, 1.15359, 1.26599, 1.47305, 1.89914, 2.76621", \
            "1.21077, 1.27289, 1.34947, 1.46193, 1.66907, 2.09535, 2.96255", \
            "1.63599, 1.69807, 1.77466, 1.88731, 2.09464, 2.52104, 3.38832", \
            "2.52388, 2.58557, 2.66222, 2.77511, 2.98282, 3.40934, 4.27641" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.04788, 1.09918, 1.16305, 1.25464, 1.39831, 1.65466, 2.15053", \
            "1.05923, 1.11035, 1.17443, 1.26618, 1.40993, 1.66628, 2.16211", \
            "1.0839, 1.13474, 1.19882, 1.2905, 1.4342, 1.69056, 2.18639", \
            "1.14461, 1.19548, 1.25936, 1.35097, 1.49463, 1.75092, 2.24676", \
            "1.27297, 1.32374, 1.38764, 1.4792, 1.62278, 1.87908, 2.37488", \
            "1.48965, 1.54038, 1.60418, 1.69581, 1.83936, 2.09564, 2.59146", \
            "1.8066, 1.85754, 1.92148, 2.01315, 2.15685, 2.41323, 2.90904" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.112041, 0.158823, 0.228364, 0.362437, 0.655435, 1.27919, 2.53536", \
            "0.11252, 0.160066, 0.229173, 0.363, 0.655712, 1.27924, 2.53541", \
            "0.112912, 0.159889, 0.229226, 0.36287, 0.655702, 1.27927, 2.5354", \
            "0.112682, 0.159295, 0.229164, 0.362877, 0.655663, 1.27928, 2.53541", \
            "0.112063, 0.159319, 0.228961, 0.362673, 0.655594, 1.27927, 2.53541", \
            "0.111539, 0.159205, 0.22873, 0.362574, 0.655483, 1.27927, 2.5354", \
            "0.110949, 0.158137, 0.227711, 0.361878, 0.655424, 1.27927, 2.53541" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0796334, 0.117206, 0.166602, 0.246444, 0.395611, 0.708945, 1.36629", \
            "0.0800872, 0.118485, 0.167825, 0.247411, 0.396244, 0.709191, 1.36636", \
            "0.0801137, 0.117941, 0.168043, 0.24732, 0.396302, 0.709226, 1.36635", \
            "0.0801121, 0.118662, 0.168072, 0.24733, 0.396313, 0.709174, 1.36636", \
            "0.0796777, 0.118653, 0.168112, 0.247339, 0.396262, 0.709229, 1.36638", \
            "0.0798144, 0.118247, 0.168325, 0.247343, 0.39635, 0.70924, 1.36635", \
            "0.0804714, 0.11886, 0.168429, 0.247784, 0.396875, 0.709499, 1.36644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.159106, 0.153493, 0.14853, 0.142863, 0.136631, 0.130932, 0.12681", \
            "0.158311, 0.152694, 0.147585, 0.141959, 0.135781, 0.130117, 0.126042", \
            "0.157468, 0.15187, 0.146786, 0.141167, 0.135048, 0.129444, 0.125417", \
            "0.156896, 0.15131, 0.146236, 0.140656, 0.134618, 0.129109, 0.125189", \
            "0.159759, 0.154187, 0.149135, 0.1436, 0.137617, 0.132192, 0.128349", \
            "0.170727, 0.165185, 0.160156, 0.154704, 0.148794, 0.143402, 0.139585", \
            "0.198425, 0.192932, 0.188034, 0.182744, 0.177011, 0.17161, 0.16764" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.150488, 0.146522, 0.143359, 0.141157, 0.139685, 0.138641, 0.137868", \
            "0.146926, 0.142965, 0.139819, 0.137596, 0.136131, 0.135068, 0.134287", \
            "0.145062, 0.141077, 0.13792, 0.135683, 0.134197, 0.133139, 0.132359", \
            "0.143099, 0.139099, 0.135927, 0.133687, 0.132185, 0.131108, 0.130331", \
            "0.142723, 0.138718, 0.135545, 0.133284, 0.131765, 0.13069, 0.129914", \
            "0.145277, 0.141272, 0.138086, 0.135816, 0.13428, 0.133197, 0.132426", \
            "0.150338, 0.146297, 0.143061, 0.140724, 0.139144, 0.138018, 0.137239" \
          );
        }
      }
    }
  }
  cell (LSCA_X1) {
    area : 70.7616;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 1.2);
    output_voltage_range (3, 3.3);
    cell_leakage_power : 1131.29;
    leakage_power () {
      when : "A";
      value : 1405.29;
    }
    leakage_power () {
      when : "!A";
      value : 857.291;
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
      capacitance : 0.00332191;
      rise_capacitance : 0.00332544;
      fall_capacitance : 0.00331839;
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
            "2.30814, 2.35782, 2.43154, 2.55495, 2.78329, 3.233, 4.12055", \
            "2.34756, 2.39733, 2.47106, 2.59453, 2.8228, 3.27245, 4.15997", \
            "2.3906, 2.44037, 2.51408, 2.63755, 2.86581, 3.31546, 4.20299", \
            "2.48257, 2.53234, 2.60604, 2.72954, 2.9578, 3.40744, 4.29495", \
            "2.67198, 2.72172, 2.79545, 2.91893, 3.14719, 3.59684, 4.48437", \
            "3.05102, 3.10078, 3.17452, 3.298, 3.52625, 3.9759, 4.86343", \
            "3.78616, 3.8359, 3.90964, 4.03314, 4.2614, 4.71107, 5.59858" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "5.47592, 5.56415, 5.68982, 5.8768, 6.16149, 6.60992, 7.32344", \
            "5.51328, 5.6015, 5.72718, 5.91416, 6.19886, 6.64729, 7.36084", \
            "5.55079, 5.639, 5.76467, 5.95167, 6.23637, 6.68481, 7.39834", \
            "5.63066, 5.71888, 5.84454, 6.03154, 6.31624, 6.76468, 7.47822", \
            "5.79843, 5.88664, 6.01231, 6.19931, 6.48401, 6.93245, 7.64598", \
            "6.14255, 6.23077, 6.35645, 6.54345, 6.82813, 7.27657, 7.99011", \
            "6.8308, 6.91901, 7.04468, 7.23168, 7.51638, 7.96484, 8.67836" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.11406, 0.161631, 0.241482, 0.394962, 0.703513, 1.32961, 2.58241", \
            "0.114967, 0.16261, 0.242257, 0.395499, 0.703701, 1.32968, 2.58247", \
            "0.114966, 0.162673, 0.24228, 0.395499, 0.703704, 1.32968, 2.58247", \
            "0.114925, 0.162672, 0.242421, 0.3955, 0.703706, 1.32968, 2.58246", \
            "0.114967, 0.162704, 0.242122, 0.395499, 0.703703, 1.32968, 2.58246", \
            "0.114893, 0.162703, 0.242259, 0.3955, 0.703705, 1.32968, 2.58246", \
            "0.114967, 0.162318, 0.242087, 0.3955, 0.703701, 1.32968, 2.58247" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.561201, 0.621936, 0.711112, 0.843829, 1.04952, 1.39797, 2.02671", \
            "0.561787, 0.622484, 0.711492, 0.844198, 1.04978, 1.39821, 2.02686", \
            "0.56168, 0.622462, 0.711518, 0.844191, 1.04978, 1.39822, 2.02686", \
            "0.561682, 0.622463, 0.711517, 0.844191, 1.04978, 1.39822, 2.02686", \
            "0.561678, 0.622461, 0.711519, 0.844193, 1.04978, 1.39822, 2.02686", \
            "0.561788, 0.622483, 0.711493, 0.844118, 1.04978, 1.39822, 2.02686", \
            "0.561697, 0.622468, 0.711517, 0.844194, 1.04978, 1.3982, 2.02684" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.639746, 0.636274, 0.633427, 0.631094, 0.629942, 0.630684, 0.632774", \
            "0.639696, 0.636224, 0.633319, 0.630994, 0.629848, 0.63058, 0.632666", \
            "0.639822, 0.636348, 0.633444, 0.631118, 0.629972, 0.630704, 0.632791", \
            "0.640334, 0.636857, 0.633945, 0.63163, 0.630483, 0.631213, 0.633298", \
            "0.641599, 0.638123, 0.635222, 0.632896, 0.63175, 0.63248, 0.634565", \
            "0.644151, 0.640684, 0.637783, 0.635458, 0.634309, 0.63504, 0.637124", \
            "0.648582, 0.6451, 0.642204, 0.639882, 0.638735, 0.639467, 0.641547" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.931904, 0.920728, 0.904796, 0.882512, 0.853939, 0.822509, 0.795159", \
            "0.931655, 0.920477, 0.904547, 0.882257, 0.853688, 0.82226, 0.794913", \
            "0.931551, 0.920374, 0.904443, 0.882162, 0.853592, 0.822165, 0.794816", \
            "0.931476, 0.920298, 0.904368, 0.882087, 0.853517, 0.82209, 0.794741", \
            "0.93152, 0.920343, 0.904413, 0.882131, 0.853561, 0.822134, 0.794786", \
            "0.931847, 0.920669, 0.904739, 0.882457, 0.85388, 0.822456, 0.795109", \
            "0.932615, 0.921437, 0.905507, 0.88322, 0.854651, 0.82323, 0.795885" \
          );
        }
      }
    }
  }
}
