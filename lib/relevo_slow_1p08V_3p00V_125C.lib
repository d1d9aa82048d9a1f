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
    index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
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
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0429411, 0.0815978, 0.143946, 0.258218, 0.47728, 0.91504, 1.79037", \
            "0.0469423, 0.0856235, 0.149471, 0.264817, 0.48454, 0.922707, 1.79824", \
            "0.0636807, 0.100206, 0.163362, 0.279091, 0.499329, 0.93794, 1.81376", \
            "0.0912323, 0.140049, 0.204044, 0.317898, 0.5374, 0.975876, 1.85179", \
            "0.162227, 0.233258, 0.32558, 0.460725, 0.677216, 1.11086, 1.98359", \
            "0.304401, 0.409659, 0.541497, 0.729055, 1.01654, 1.47265, 2.33267", \
            "0.596023, 0.750579, 0.942928, 1.21023, 1.60461, 2.22609, 3.21184" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0247928, 0.0443562, 0.0765102, 0.135675, 0.249209, 0.476149, 0.929962", \
            "0.0310519, 0.0506531, 0.0832857, 0.142755, 0.256437, 0.483471, 0.937324", \
            "0.0400495, 0.065085, 0.0976206, 0.157185, 0.271006, 0.498024, 0.9519", \
            "0.0452956, 0.0837575, 0.130202, 0.19344, 0.30684, 0.533586, 0.98721", \
            "0.0356679, 0.0983918, 0.175016, 0.279019, 0.42645, 0.656395, 1.10823", \
            "-0.0243364, 0.0716283, 0.189903, 0.351356, 0.581266, 0.9207, 1.41967", \
            "-0.21612, -0.0743582, 0.101881, 0.344156, 0.691249, 1.20476, 1.95897" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0362785, 0.0863776, 0.174276, 0.337574, 0.651632, 1.27976, 2.53603", \
            "0.0364423, 0.0872971, 0.174743, 0.337845, 0.651724, 1.27983, 2.53605", \
            "0.0430603, 0.0874929, 0.174876, 0.338027, 0.651857, 1.27984, 2.53609", \
            "0.0641613, 0.107361, 0.182123, 0.338018, 0.651883, 1.27987, 2.53609", \
            "0.10913, 0.16966, 0.253867, 0.38678, 0.665374, 1.27988, 2.53609", \
            "0.195018, 0.280007, 0.388994, 0.556258, 0.826902, 1.35903, 2.53952", \
            "0.355067, 0.483408, 0.640828, 0.860499, 1.20131, 1.78056, 2.82" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0174816, 0.0419291, 0.0849534, 0.164945, 0.318819, 0.626594, 1.24215", \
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
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0331256, 0.0349817, 0.0354878, 0.0357117, 0.0358205, 0.0358756, 0.0359037", \
            "0.0307026, 0.032559, 0.0339054, 0.0347904, 0.0353093, 0.035601, 0.0357546", \
            "0.0312873, 0.0317844, 0.0327257, 0.0338019, 0.0346314, 0.0351808, 0.0355001", \
            "0.0361713, 0.0348801, 0.0341613, 0.0341562, 0.0345034, 0.0349595, 0.0353172", \
            "0.0558483, 0.0524534, 0.0488644, 0.0450655, 0.0416921, 0.0391346, 0.0375698", \
            "0.108693, 0.102595, 0.0953904, 0.0867104, 0.0764004, 0.0651191, 0.0548658", \
            "0.238498, 0.229808, 0.218413, 0.20297, 0.182789, 0.15725, 0.127786" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00738564, -0.00622354, -0.00594204, -0.00581938, -0.00576184, -0.0057289, -0.00571331", \
            "-0.00874121, -0.00747135, -0.00669358, -0.00624349, -0.00598453, -0.00584319, -0.00576936", \
            "-0.00829215, -0.00768708, -0.00701957, -0.00649841, -0.00614792, -0.00593685, -0.00581974", \
            "-0.00379898, -0.00472755, -0.00518984, -0.00537912, -0.00546851, -0.0055379, -0.00559507", \
            "0.0159565, 0.0125196, 0.00898943, 0.00553461, 0.00241581, -0.000239379, -0.00229103", \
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
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0263081, 0.0390782, 0.0573371, 0.0872498, 0.142741, 0.252591, 0.471641", \
            "0.0334706, 0.0435738, 0.0608159, 0.0916608, 0.148311, 0.259166, 0.478924", \
            "0.0469176, 0.0597541, 0.07667, 0.106031, 0.16234, 0.273504, 0.493751", \
            "0.0692379, 0.0862021, 0.110294, 0.146751, 0.203073, 0.312498, 0.53188", \
            "0.129247, 0.155005, 0.190415, 0.243104, 0.324425, 0.45501, 0.671881", \
            "0.254358, 0.293245, 0.346622, 0.424053, 0.539989, 0.721291, 1.01022", \
            "0.523077, 0.579679, 0.65801, 0.771803, 0.940853, 1.19947, 1.59619" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0163139, 0.0227925, 0.0319085, 0.0471453, 0.0757679, 0.132636, 0.246159", \
            "0.0238745, 0.0292255, 0.0379431, 0.0535037, 0.0826378, 0.139771, 0.253419", \
            "0.0274244, 0.0370512, 0.0499124, 0.0680485, 0.0969512, 0.154171, 0.267956", \
            "0.0265512, 0.040922, 0.060435, 0.0886092, 0.1294, 0.190477, 0.30384", \
            "0.00576878, 0.0288994, 0.0606855, 0.106537, 0.173963, 0.274592, 0.423087", \
            "-0.0704577, -0.0348323, 0.0139514, 0.0843936, 0.188239, 0.344609, 0.576213", \
            "-0.283049, -0.231461, -0.159829, -0.0553461, 0.0996569, 0.334237, 0.683739" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0194721, 0.0319929, 0.053959, 0.0947649, 0.173269, 0.330297, 0.644362", \
            "0.0193591, 0.0320399, 0.0544836, 0.0953385, 0.173655, 0.330556, 0.644479", \
            "0.0313975, 0.0399464, 0.0579791, 0.0956314, 0.173906, 0.330746, 0.644508", \
            "0.0445024, 0.0594421, 0.0817833, 0.114207, 0.181459, 0.330752, 0.644593", \
            "0.0814699, 0.102703, 0.132738, 0.178598, 0.253154, 0.380776, 0.65854", \
            "0.153978, 0.185766, 0.228802, 0.291585, 0.387836, 0.549254, 0.821098", \
            "0.295344, 0.341254, 0.406348, 0.500655, 0.639345, 0.851715, 1.19393" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.00916964, 0.0152656, 0.0260218, 0.0459988, 0.084439, 0.161366, 0.315246", \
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
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.108182, 0.116857, 0.123163, 0.126107, 0.127622, 0.128458, 0.128893", \
            "0.105525, 0.108276, 0.112336, 0.11706, 0.121477, 0.124834, 0.126896", \
            "0.111677, 0.111423, 0.11182, 0.113781, 0.116932, 0.120957, 0.124252", \
            "0.133833, 0.131544, 0.128726, 0.125181, 0.122845, 0.122687, 0.123909", \
            "0.216688, 0.211172, 0.203884, 0.194279, 0.18184, 0.166966, 0.153124", \
            "0.431954, 0.423485, 0.411228, 0.393272, 0.368073, 0.334365, 0.2926", \
            "0.955011, 0.943615, 0.926626, 0.900442, 0.860323, 0.800464, 0.718952" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0459155, -0.0384048, -0.0341182, -0.032495, -0.0316548, -0.0312056, -0.0309685", \
            "-0.0457998, -0.0432913, -0.0402178, -0.0371088, -0.0345758, -0.0328578, -0.0318379", \
            "-0.0412585, -0.0408929, -0.0398296, -0.0379897, -0.0357678, -0.0338203, -0.0324516", \
            "-0.0198321, -0.0220734, -0.0244916, -0.0267275, -0.0282965, -0.0291394, -0.0295999", \
            "0.0632923, 0.058069, 0.0508048, 0.0409549, 0.0286749, 0.0150922, 0.00226702", \
            "0.279127, 0.27145, 0.26005, 0.242755, 0.217276, 0.1821, 0.140004", \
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
      capacitance : 0.00506987;
      rise_capacitance : 0.00506953;
      fall_capacitance : 0.00507022;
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
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.107668, 0.130703, 0.165248, 0.225076, 0.336665, 0.556952, 0.995439", \
            "0.114068, 0.13714, 0.171677, 0.231524, 0.343146, 0.563409, 1.00186", \
            "0.128436, 0.151415, 0.185738, 0.245398, 0.357112, 0.57746, 1.01604", \
            "0.160876, 0.183938, 0.217715, 0.276579, 0.387861, 0.608345, 1.04716", \
            "0.208062, 0.234083, 0.269898, 0.328848, 0.439295, 0.659336, 1.09789", \
            "0.230969, 0.2613, 0.302064, 0.364705, 0.475727, 0.695649, 1.13396", \
            "0.161026, 0.197449, 0.24542, 0.316889, 0.434319, 0.659283, 1.10572" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.147604, 0.168548, 0.195747, 0.235276, 0.298972, 0.415623, 0.643313", \
            "0.151721, 0.1726, 0.199942, 0.239483, 0.303295, 0.419968, 0.647631", \
            "0.16582, 0.186589, 0.213806, 0.253313, 0.317126, 0.433838, 0.66151", \
            "0.207635, 0.228132, 0.255056, 0.294472, 0.358255, 0.474988, 0.702675", \
            "0.319403, 0.342528, 0.372085, 0.414496, 0.480447, 0.598231, 0.825712", \
            "0.522024, 0.54932, 0.583641, 0.632139, 0.703851, 0.824795, 1.05331", \
            "0.901584, 0.934718, 0.977205, 1.03591, 1.1213, 1.25584, 1.49475" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0319428, 0.0552377, 0.0965338, 0.176245, 0.332532, 0.64651, 1.27466", \
            "0.0321125, 0.0555119, 0.0967272, 0.176613, 0.332779, 0.646614, 1.27473", \
            "0.0321186, 0.0555414, 0.0968385, 0.176845, 0.332859, 0.646755, 1.27478", \
            "0.0346062, 0.0575687, 0.0978632, 0.17687, 0.333008, 0.646702, 1.27474", \
            "0.0438343, 0.0680638, 0.106558, 0.181819, 0.335136, 0.64763, 1.27476", \
            "0.0594551, 0.0857505, 0.125395, 0.196948, 0.344499, 0.653047, 1.27798", \
            "0.0857355, 0.114851, 0.157555, 0.22929, 0.371591, 0.677192, 1.30073" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0334103, 0.0488873, 0.0708201, 0.107689, 0.178301, 0.325435, 0.629425", \
            "0.0336646, 0.0493812, 0.0714966, 0.108497, 0.178768, 0.32577, 0.629524", \
            "0.0337193, 0.0495341, 0.0714494, 0.10849, 0.178895, 0.326024, 0.629588", \
            "0.0340774, 0.0497913, 0.0721464, 0.108948, 0.179452, 0.326102, 0.629599", \
            "0.0456902, 0.0624453, 0.0846086, 0.11958, 0.18688, 0.329621, 0.630419", \
            "0.0641877, 0.0837541, 0.107405, 0.143134, 0.205778, 0.340903, 0.636422", \
            "0.0950128, 0.118865, 0.147783, 0.187786, 0.251487, 0.380339, 0.664255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0488345, 0.0494889, 0.051148, 0.0533743, 0.0553747, 0.0567673, 0.0575802", \
            "0.04771, 0.0482818, 0.0497618, 0.0520839, 0.0541847, 0.0556081, 0.0564254", \
            "0.0473495, 0.0478188, 0.0490904, 0.051072, 0.0533115, 0.0549126, 0.0558678", \
            "0.0518586, 0.0514287, 0.0516585, 0.0527216, 0.0545821, 0.0562933, 0.0575303", \
            "0.0749488, 0.0729281, 0.0714357, 0.0705968, 0.0706308, 0.0715378, 0.072644", \
            "0.1392, 0.134493, 0.13086, 0.127429, 0.124814, 0.123141, 0.122602", \
            "0.294212, 0.285918, 0.278873, 0.27221, 0.265606, 0.259351, 0.254668" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.005, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.106633, 0.105113, 0.104642, 0.104838, 0.105154, 0.105363, 0.105452", \
            "0.104368, 0.102832, 0.102397, 0.102593, 0.102887, 0.103112, 0.103215", \
            "0.103299, 0.10166, 0.101118, 0.101278, 0.101577, 0.101843, 0.101985", \
            "0.106487, 0.104474, 0.103477, 0.103311, 0.103528, 0.103844, 0.104069", \
            "0.131047, 0.127402, 0.124498, 0.122539, 0.121434, 0.120944, 0.120762", \
            "0.195093, 0.189657, 0.184185, 0.179409, 0.175605, 0.172874, 0.171167", \
            "0.348938, 0.341711, 0.33315, 0.323931, 0.315386, 0.30812, 0.302684" \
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
    cell_leakage_power : 5.0453e-05;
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
    area : 86.4864;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 1.2);
    output_voltage_range (3, 3.3);
    cell_leakage_power : 1245.33;
    leakage_power () {
      when : "A";
      value : 1533.98;
    }
    leakage_power () {
      when : "!A";
      value : 956.674;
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
      capacitance : 0.0038112;
      rise_capacitance : 0.0038098;
      fall_capacitance : 0.00381261;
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
            "2.12466, 2.18214, 2.25988, 2.38489, 2.61374, 3.06621, 3.96224", \
            "2.16368, 2.22127, 2.29903, 2.42423, 2.65297, 3.10542, 4.00141", \
            "2.20607, 2.26366, 2.34145, 2.46658, 2.69537, 3.14775, 4.04374", \
            "2.29688, 2.3545, 2.43219, 2.55741, 2.78613, 3.23858, 4.13457", \
            "2.4848, 2.54237, 2.62016, 2.74534, 2.97408, 3.42652, 4.32253", \
            "2.86266, 2.92027, 2.99796, 3.12319, 3.35191, 3.80435, 4.70037", \
            "3.59477, 3.65234, 3.73014, 3.85533, 4.08406, 4.53646, 5.43246" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "4.89893, 5.02453, 5.18173, 5.39986, 5.71775, 6.20315, 6.95706", \
            "4.93705, 5.06266, 5.2199, 5.43807, 5.756, 6.24143, 6.99537", \
            "4.97551, 5.10112, 5.25836, 5.47653, 5.79446, 6.27989, 7.03383", \
            "5.05467, 5.18028, 5.33751, 5.55568, 5.87362, 6.35905, 7.11298", \
            "5.21612, 5.34172, 5.49896, 5.71713, 6.03506, 6.52049, 7.27442", \
            "5.53671, 5.66241, 5.81955, 6.03771, 6.35563, 6.84104, 7.59496", \
            "6.11851, 6.24413, 6.40134, 6.61948, 6.93737, 7.42275, 8.17662" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0796641, 0.131509, 0.213482, 0.367504, 0.678439, 1.31256, 2.5733", \
            "0.0799267, 0.132964, 0.214704, 0.368018, 0.678584, 1.31265, 2.57335", \
            "0.0799354, 0.13296, 0.214689, 0.368021, 0.678661, 1.31265, 2.57335", \
            "0.0798138, 0.132868, 0.21469, 0.368072, 0.678664, 1.31265, 2.57335", \
            "0.0799363, 0.132964, 0.21469, 0.36814, 0.678584, 1.31265, 2.57335", \
            "0.0798135, 0.132868, 0.21469, 0.368075, 0.678663, 1.31265, 2.57335", \
            "0.0800157, 0.132977, 0.214688, 0.368079, 0.678662, 1.31265, 2.57335" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.364417, 0.470679, 0.593838, 0.755103, 0.985985, 1.35596, 1.99753", \
            "0.365366, 0.471264, 0.594335, 0.755476, 0.986305, 1.35618, 1.99772", \
            "0.365199, 0.471257, 0.594328, 0.755481, 0.986305, 1.35619, 1.99772", \
            "0.365198, 0.471258, 0.594329, 0.755477, 0.986302, 1.35618, 1.99772", \
            "0.365193, 0.47125, 0.59432, 0.755471, 0.986293, 1.35617, 1.99771", \
            "0.365171, 0.471267, 0.594278, 0.755451, 0.986256, 1.35614, 1.99766", \
            "0.365022, 0.471207, 0.594252, 0.755311, 0.986155, 1.35601, 1.99756" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.805003, 0.802117, 0.799777, 0.797653, 0.795966, 0.794877, 0.794486", \
            "0.8048, 0.802028, 0.799546, 0.797454, 0.795749, 0.794653, 0.794267", \
            "0.804874, 0.802101, 0.799628, 0.797526, 0.795817, 0.794725, 0.794332", \
            "0.805293, 0.802517, 0.800039, 0.797943, 0.796233, 0.795143, 0.794752", \
            "0.806414, 0.803639, 0.801163, 0.799063, 0.797363, 0.796266, 0.795878", \
            "0.808755, 0.805979, 0.803502, 0.801405, 0.799696, 0.798605, 0.798223", \
            "0.812912, 0.810156, 0.807649, 0.805546, 0.803841, 0.802751, 0.802359" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.971181, 0.962042, 0.949818, 0.933097, 0.911499, 0.886621, 0.86243", \
            "0.970977, 0.961837, 0.949614, 0.932893, 0.911296, 0.886418, 0.862226", \
            "0.970883, 0.961743, 0.949521, 0.9328, 0.911202, 0.886325, 0.862133", \
            "0.970807, 0.961668, 0.949446, 0.932725, 0.911127, 0.88625, 0.862058", \
            "0.970796, 0.961656, 0.949434, 0.932713, 0.911116, 0.88624, 0.862049", \
            "0.971013, 0.961877, 0.949652, 0.932931, 0.911335, 0.886459, 0.862271", \
            "0.971408, 0.962273, 0.950052, 0.933333, 0.911738, 0.886866, 0.862683" \
          );
        }
      }
    }
  }
}
