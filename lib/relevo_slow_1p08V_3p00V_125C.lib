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
      capacitance : 0.00483612;
      rise_capacitance : 0.00483635;
      fall_capacitance : 0.00483589;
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
            "0.0428327, 0.0814993, 0.143551, 0.25768, 0.476667, 0.914389, 1.7897", \
            "0.0469595, 0.0857287, 0.149434, 0.264815, 0.48454, 0.922691, 1.79824", \
            "0.0636809, 0.100192, 0.163369, 0.279089, 0.499339, 0.937941, 1.81376", \
            "0.0912319, 0.140041, 0.204044, 0.31796, 0.537412, 0.975858, 1.85178", \
            "0.162278, 0.233304, 0.325594, 0.460725, 0.677217, 1.11087, 1.9836", \
            "0.304391, 0.409712, 0.541525, 0.729069, 1.01655, 1.47265, 2.33266", \
            "0.596034, 0.750597, 0.942915, 1.21024, 1.6046, 2.22609, 3.21184" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0242514, 0.0439264, 0.075993, 0.135116, 0.248629, 0.47556, 0.929367", \
            "0.031055, 0.0506465, 0.0832664, 0.142757, 0.256442, 0.483475, 0.937326", \
            "0.0400557, 0.0650868, 0.0976202, 0.157287, 0.271006, 0.498039, 0.951898", \
            "0.0453001, 0.0837583, 0.130213, 0.193448, 0.30684, 0.5336, 0.987211", \
            "0.0358037, 0.0984013, 0.175006, 0.279008, 0.426445, 0.656396, 1.10823", \
            "-0.0242752, 0.0717366, 0.189883, 0.35134, 0.58127, 0.920703, 1.41967", \
            "-0.216155, -0.0743965, 0.101874, 0.34415, 0.691257, 1.20476, 1.95897" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0362365, 0.0863645, 0.174268, 0.33757, 0.65163, 1.27976, 2.53603", \
            "0.0364129, 0.0871525, 0.174667, 0.337839, 0.651726, 1.27983, 2.53606", \
            "0.0430665, 0.087302, 0.174819, 0.338033, 0.651828, 1.27984, 2.53609", \
            "0.0641579, 0.107455, 0.182105, 0.338025, 0.651853, 1.27988, 2.53607", \
            "0.10883, 0.169542, 0.25412, 0.386782, 0.665321, 1.27988, 2.53606", \
            "0.194798, 0.279671, 0.389045, 0.556194, 0.826953, 1.35903, 2.53952", \
            "0.355101, 0.483228, 0.640892, 0.860632, 1.20135, 1.78051, 2.82" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0174052, 0.0418824, 0.0849303, 0.164935, 0.318815, 0.626591, 1.24215", \
            "0.0176035, 0.0422826, 0.0858194, 0.165325, 0.319127, 0.626756, 1.24222", \
            "0.0291914, 0.0479245, 0.0864359, 0.165638, 0.319383, 0.626821, 1.2423", \
            "0.0500973, 0.0770107, 0.110275, 0.175089, 0.319421, 0.626879, 1.24226", \
            "0.102043, 0.146875, 0.198892, 0.271099, 0.385012, 0.645216, 1.2423", \
            "0.199522, 0.274327, 0.357762, 0.467038, 0.623653, 0.868162, 1.34632", \
            "0.384794, 0.507278, 0.645601, 0.820811, 1.05761, 1.4032, 1.93486" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0334854, 0.0353225, 0.0356578, 0.0358016, 0.0358688, 0.0359018, 0.0359181", \
            "0.0307078, 0.0325559, 0.0339063, 0.0347896, 0.03531, 0.0355991, 0.0357533", \
            "0.0312861, 0.0317845, 0.0327232, 0.0338023, 0.0346318, 0.0351817, 0.0355008", \
            "0.0361703, 0.0348698, 0.0341607, 0.0341584, 0.0345026, 0.0349554, 0.0353167", \
            "0.0558448, 0.0524536, 0.0488613, 0.0450656, 0.0416922, 0.0391346, 0.0375698", \
            "0.108691, 0.102595, 0.0953901, 0.0867101, 0.0764011, 0.0651198, 0.0548665", \
            "0.238498, 0.229808, 0.218413, 0.20297, 0.182789, 0.157251, 0.127787" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00728038, -0.00603916, -0.00585519, -0.00577728, -0.00574497, -0.00572122, -0.00571151", \
            "-0.00874171, -0.00747118, -0.00669386, -0.00624152, -0.00598369, -0.00584346, -0.00576931", \
            "-0.00828925, -0.00768542, -0.00701968, -0.00649916, -0.00614955, -0.00593692, -0.00582075", \
            "-0.00379952, -0.00472766, -0.00518607, -0.00537917, -0.00546879, -0.00553833, -0.00559536", \
            "0.0159583, 0.0125198, 0.00898987, 0.00553409, 0.00241613, -0.000240288, -0.0022914", \
            "0.0690932, 0.0633238, 0.0560776, 0.0470397, 0.0366788, 0.025954, 0.0162005", \
            "0.199303, 0.191406, 0.180561, 0.165161, 0.144114, 0.117605, 0.0887438" \
          );
        }
      }
    }
  }
  cell (HVINV_X4) {
    area : 23.5872;
    cell_leakage_power : 209.143;
    leakage_power () {
      when : "A";
      value : 314.211;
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
      capacitance : 0.0186689;
      rise_capacitance : 0.0186712;
      fall_capacitance : 0.0186666;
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
            "0.0258232, 0.0388682, 0.0574154, 0.0870768, 0.142334, 0.252046, 0.471022", \
            "0.0334763, 0.0435719, 0.0608419, 0.0916115, 0.148273, 0.25917, 0.478909", \
            "0.0469222, 0.0597529, 0.0766704, 0.106024, 0.162426, 0.273523, 0.493757", \
            "0.0692085, 0.0862119, 0.110291, 0.146762, 0.203066, 0.312481, 0.531878", \
            "0.12925, 0.15489, 0.190508, 0.243146, 0.324401, 0.455003, 0.671879", \
            "0.254353, 0.293248, 0.346607, 0.424076, 0.539999, 0.721285, 1.01022", \
            "0.523014, 0.579684, 0.658014, 0.771811, 0.940898, 1.1995, 1.59619" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0155336, 0.0222052, 0.0315184, 0.0466916, 0.0752512, 0.132079, 0.245582", \
            "0.0238731, 0.029226, 0.0379434, 0.0535284, 0.0826434, 0.139756, 0.25342", \
            "0.0274253, 0.0370484, 0.0499141, 0.0680494, 0.0969139, 0.154187, 0.267952", \
            "0.0265517, 0.0409228, 0.0604871, 0.0886542, 0.129401, 0.190461, 0.30384", \
            "0.00571977, 0.0288584, 0.0608644, 0.106722, 0.17385, 0.274529, 0.423101", \
            "-0.070661, -0.0350524, 0.0137832, 0.0844107, 0.18832, 0.344612, 0.576204", \
            "-0.283076, -0.231514, -0.159777, -0.0553356, 0.0996934, 0.334207, 0.683747" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0194443, 0.0319701, 0.0539278, 0.0947488, 0.173261, 0.330293, 0.644359", \
            "0.0193654, 0.0320356, 0.0545454, 0.0953492, 0.17374, 0.330554, 0.644496", \
            "0.0314508, 0.0399626, 0.0579172, 0.0954988, 0.174154, 0.330663, 0.644517", \
            "0.0443548, 0.0592192, 0.0817361, 0.114118, 0.18108, 0.330765, 0.644603", \
            "0.0813987, 0.102836, 0.132721, 0.178041, 0.252889, 0.380807, 0.658543", \
            "0.153992, 0.185313, 0.228808, 0.291556, 0.387884, 0.549214, 0.820999", \
            "0.295096, 0.34125, 0.406472, 0.500903, 0.639357, 0.851786, 1.19392" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.00915189, 0.0152468, 0.0259755, 0.045954, 0.0844155, 0.161355, 0.315241", \
            "0.0108445, 0.0158083, 0.0260987, 0.0464266, 0.0854788, 0.161944, 0.315463", \
            "0.0206672, 0.0272879, 0.0365211, 0.051416, 0.0860883, 0.16242, 0.315813", \
            "0.0369544, 0.047499, 0.0613406, 0.0806728, 0.110051, 0.172261, 0.315919", \
            "0.0791171, 0.097562, 0.121071, 0.152765, 0.198722, 0.268276, 0.382204", \
            "0.160497, 0.191584, 0.230973, 0.284196, 0.357435, 0.463039, 0.620517", \
            "0.32244, 0.371604, 0.435735, 0.52356, 0.644556, 0.81438, 1.05304" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.108843, 0.118072, 0.124989, 0.127316, 0.12829, 0.128814, 0.129071", \
            "0.105533, 0.108275, 0.112334, 0.117053, 0.121478, 0.124837, 0.126901", \
            "0.111681, 0.111424, 0.111809, 0.113786, 0.116928, 0.120974, 0.124266", \
            "0.133822, 0.131491, 0.128729, 0.12513, 0.122839, 0.122695, 0.123926", \
            "0.216671, 0.211119, 0.203931, 0.194293, 0.181853, 0.166975, 0.153124", \
            "0.431956, 0.423454, 0.411226, 0.393272, 0.368074, 0.334364, 0.292601", \
            "0.955011, 0.943615, 0.926626, 0.900442, 0.860323, 0.800465, 0.718952" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0464761, -0.0382812, -0.0331334, -0.0318537, -0.0313162, -0.0310386, -0.0308921", \
            "-0.0458057, -0.0432877, -0.0402198, -0.0371008, -0.0345743, -0.032854, -0.031838", \
            "-0.0412575, -0.0409067, -0.03983, -0.0379939, -0.0357772, -0.0338229, -0.0324539", \
            "-0.0198339, -0.0220765, -0.0244943, -0.0267337, -0.02829, -0.0291532, -0.0295993", \
            "0.0632912, 0.0580643, 0.0508046, 0.0409605, 0.0286747, 0.0150916, 0.0022672", \
            "0.279125, 0.271455, 0.26005, 0.242755, 0.217276, 0.182099, 0.140004", \
            "0.802962, 0.793068, 0.777892, 0.753758, 0.715446, 0.65576, 0.570738" \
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
      capacitance : 0.00530132;
      rise_capacitance : 0.00530092;
      fall_capacitance : 0.00530172;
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
            "0.109718, 0.132705, 0.167256, 0.227069, 0.338587, 0.558788, 0.997207", \
            "0.116503, 0.13952, 0.174053, 0.233894, 0.345458, 0.565641, 1.00402", \
            "0.130762, 0.153694, 0.188034, 0.247697, 0.359286, 0.579629, 1.01814", \
            "0.163293, 0.186291, 0.22005, 0.278938, 0.390158, 0.610637, 1.04939", \
            "0.211153, 0.237024, 0.272808, 0.331786, 0.442241, 0.662208, 1.10075", \
            "0.235087, 0.265222, 0.30589, 0.368543, 0.479564, 0.699392, 1.13768", \
            "0.166668, 0.202771, 0.250639, 0.322097, 0.439532, 0.664367, 1.11066" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.151114, 0.171954, 0.199142, 0.238723, 0.302497, 0.419202, 0.64689", \
            "0.155012, 0.175819, 0.20317, 0.242796, 0.306676, 0.423434, 0.6511", \
            "0.168887, 0.189554, 0.216785, 0.256365, 0.320269, 0.437053, 0.66472", \
            "0.210549, 0.230971, 0.257917, 0.297423, 0.361281, 0.478082, 0.705769", \
            "0.322743, 0.345689, 0.375292, 0.417785, 0.483852, 0.601726, 0.829217", \
            "0.526174, 0.55329, 0.587553, 0.635933, 0.707855, 0.828914, 1.05752", \
            "0.907105, 0.939972, 0.98221, 1.04087, 1.12645, 1.2611, 1.49999" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0326997, 0.0560526, 0.0973484, 0.177042, 0.333303, 0.647274, 1.27542", \
            "0.032975, 0.0562826, 0.0977227, 0.177425, 0.333502, 0.647359, 1.27547", \
            "0.0329634, 0.0563713, 0.0977505, 0.177717, 0.33377, 0.647512, 1.27549", \
            "0.0353916, 0.0583409, 0.098652, 0.177819, 0.333811, 0.647464, 1.27551", \
            "0.0447159, 0.0688258, 0.107607, 0.182689, 0.335931, 0.64845, 1.27557", \
            "0.0606373, 0.0866889, 0.126227, 0.198106, 0.345277, 0.653791, 1.27869", \
            "0.0873129, 0.115986, 0.158694, 0.23047, 0.372699, 0.677937, 1.30134" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0341549, 0.049605, 0.0715654, 0.108491, 0.179097, 0.326124, 0.629992", \
            "0.0345899, 0.0503248, 0.0722715, 0.109339, 0.179712, 0.326467, 0.630121", \
            "0.0345489, 0.0503096, 0.072317, 0.109366, 0.179779, 0.326725, 0.630227", \
            "0.0349029, 0.0506701, 0.0728464, 0.109721, 0.179944, 0.326775, 0.630231", \
            "0.0465415, 0.0631354, 0.0853358, 0.120497, 0.187789, 0.33032, 0.63093", \
            "0.0652633, 0.084288, 0.108294, 0.143809, 0.206757, 0.341767, 0.637195", \
            "0.096576, 0.120253, 0.148836, 0.188364, 0.252621, 0.381417, 0.664965" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0500999, 0.0507637, 0.0524092, 0.0545806, 0.056487, 0.0577771, 0.0585111", \
            "0.0487216, 0.0492765, 0.0507681, 0.0530584, 0.0550732, 0.0563964, 0.0571316", \
            "0.048256, 0.0487259, 0.0499795, 0.051938, 0.0541107, 0.0556186, 0.0564872", \
            "0.0525447, 0.0521145, 0.052356, 0.0534101, 0.0552411, 0.0569033, 0.0580683", \
            "0.0753892, 0.0733806, 0.0719378, 0.071089, 0.0711157, 0.0720108, 0.073077", \
            "0.13954, 0.134836, 0.131201, 0.127827, 0.125205, 0.123499, 0.122964", \
            "0.294612, 0.286329, 0.279173, 0.272571, 0.265975, 0.259688, 0.254987" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.109926, 0.108395, 0.10787, 0.107971, 0.108169, 0.108266, 0.108274", \
            "0.107139, 0.105608, 0.105137, 0.105251, 0.105437, 0.105551, 0.105574", \
            "0.105937, 0.104295, 0.103708, 0.103793, 0.103982, 0.104144, 0.104203", \
            "0.108943, 0.106933, 0.105904, 0.105688, 0.105818, 0.106045, 0.106181", \
            "0.133358, 0.129721, 0.126793, 0.124806, 0.123642, 0.123091, 0.122833", \
            "0.197336, 0.191898, 0.186406, 0.181597, 0.177759, 0.174985, 0.173223", \
            "0.351238, 0.344014, 0.335423, 0.326132, 0.317528, 0.31021, 0.304725" \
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
    cell_leakage_power : 187.264;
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
      capacitance : 0.00564954;
      rise_capacitance : 0.00564936;
      fall_capacitance : 0.00564972;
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
            "0.852814, 0.914868, 0.991288, 1.10357, 1.31027, 1.73607, 2.60275", \
            "0.890841, 0.953075, 1.02958, 1.14201, 1.34871, 1.77449, 2.64123", \
            "0.929717, 0.991771, 1.06845, 1.18083, 1.38773, 1.81357, 2.68037", \
            "1.01485, 1.07695, 1.15357, 1.26599, 1.47306, 1.8991, 2.76617", \
            "1.21097, 1.2729, 1.3495, 1.46197, 1.66905, 2.09535, 2.96255", \
            "1.63599, 1.69807, 1.77465, 1.8873, 2.09464, 2.52104, 3.38832", \
            "2.5238, 2.58557, 2.6622, 2.77511, 2.98283, 3.40934, 4.2764" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.04793, 1.09919, 1.16304, 1.25464, 1.3983, 1.65465, 2.15052", \
            "1.05924, 1.11037, 1.17444, 1.26622, 1.40995, 1.66632, 2.16214", \
            "1.08394, 1.13474, 1.19879, 1.2905, 1.43419, 1.69054, 2.18638", \
            "1.14466, 1.19534, 1.25924, 1.35095, 1.49459, 1.75093, 2.24674", \
            "1.27295, 1.32383, 1.38757, 1.4792, 1.62279, 1.87909, 2.37491", \
            "1.48962, 1.5403, 1.60419, 1.69582, 1.83938, 2.09565, 2.59147", \
            "1.8066, 1.85754, 1.92148, 2.01315, 2.15685, 2.41323, 2.90904" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.111964, 0.158828, 0.228356, 0.362457, 0.655431, 1.27919, 2.53536", \
            "0.112563, 0.160067, 0.229182, 0.363, 0.655713, 1.27924, 2.53541", \
            "0.112854, 0.159939, 0.229061, 0.36296, 0.65559, 1.27928, 2.53541", \
            "0.112437, 0.15945, 0.228962, 0.362874, 0.65559, 1.27927, 2.53541", \
            "0.112385, 0.159479, 0.228867, 0.362691, 0.655622, 1.27926, 2.53541", \
            "0.11154, 0.159203, 0.22873, 0.362574, 0.655483, 1.27927, 2.5354", \
            "0.110712, 0.158166, 0.227907, 0.361904, 0.655333, 1.27926, 2.53539" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0795378, 0.117189, 0.166628, 0.246449, 0.395615, 0.708944, 1.36629", \
            "0.0800831, 0.11849, 0.167924, 0.247434, 0.396236, 0.709226, 1.36637", \
            "0.0800683, 0.117947, 0.168002, 0.2472, 0.396345, 0.7092, 1.36636", \
            "0.0798191, 0.117946, 0.168328, 0.24733, 0.396329, 0.709225, 1.36637", \
            "0.0796967, 0.118664, 0.168179, 0.247301, 0.396337, 0.70923, 1.36637", \
            "0.0796344, 0.117954, 0.168325, 0.247353, 0.396318, 0.70924, 1.36637", \
            "0.0804832, 0.118862, 0.168429, 0.247784, 0.396875, 0.709499, 1.36644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.159111, 0.153493, 0.148535, 0.142857, 0.136631, 0.130931, 0.12681", \
            "0.15831, 0.152693, 0.147585, 0.141958, 0.13578, 0.130116, 0.126041", \
            "0.157469, 0.15187, 0.14679, 0.141171, 0.13505, 0.129438, 0.125409", \
            "0.156899, 0.151307, 0.146234, 0.140655, 0.134612, 0.129099, 0.125181", \
            "0.15976, 0.154198, 0.149135, 0.143608, 0.137619, 0.132189, 0.128351", \
            "0.170726, 0.165184, 0.160156, 0.154703, 0.148794, 0.143402, 0.139584", \
            "0.198423, 0.192929, 0.188026, 0.182747, 0.177005, 0.171611, 0.167633" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.150488, 0.146522, 0.143358, 0.141156, 0.139683, 0.138639, 0.137867", \
            "0.146928, 0.142966, 0.139821, 0.137599, 0.136132, 0.135071, 0.13429", \
            "0.145062, 0.141078, 0.137916, 0.135683, 0.134196, 0.13314, 0.13236", \
            "0.143099, 0.139096, 0.135925, 0.133679, 0.132179, 0.131108, 0.13033", \
            "0.142723, 0.138723, 0.135542, 0.133285, 0.131767, 0.130693, 0.129918", \
            "0.145278, 0.14127, 0.138086, 0.135816, 0.134281, 0.133196, 0.132425", \
            "0.150337, 0.146296, 0.14306, 0.140723, 0.139143, 0.138017, 0.137238" \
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
    cell_leakage_power : 1137.98;
    leakage_power () {
      when : "A";
      value : 1405.29;
    }
    leakage_power () {
      when : "!A";
      value : 870.676;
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
      capacitance : 0.00333667;
      rise_capacitance : 0.00333628;
      fall_capacitance : 0.00333705;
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
            "2.38927, 2.4403, 2.51421, 2.63681, 2.86366, 3.31189, 4.19698", \
            "2.42872, 2.47983, 2.55375, 2.67641, 2.90324, 3.35143, 4.2365", \
            "2.4716, 2.52272, 2.59666, 2.71929, 2.94609, 3.3943, 4.27938", \
            "2.56343, 2.61454, 2.68851, 2.81114, 3.03794, 3.48615, 4.37122", \
            "2.7529, 2.804, 2.87795, 3.0006, 3.2274, 3.67563, 4.56069", \
            "3.13258, 3.1837, 3.25764, 3.38027, 3.60707, 4.05528, 4.94036", \
            "3.87058, 3.92169, 3.99561, 4.11827, 4.34507, 4.79328, 5.67837" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "4.98257, 5.08329, 5.21919, 5.41501, 5.70662, 6.1588, 6.8709", \
            "5.02011, 5.12083, 5.25671, 5.4525, 5.74417, 6.19639, 6.90853", \
            "5.05748, 5.1582, 5.2941, 5.4899, 5.78156, 6.23378, 6.94592", \
            "5.13716, 5.23786, 5.3738, 5.56959, 5.8612, 6.31345, 7.02558", \
            "5.30464, 5.40536, 5.54125, 5.73704, 6.02871, 6.48092, 7.19306", \
            "5.64824, 5.74896, 5.88484, 6.08062, 6.37229, 6.82452, 7.53666", \
            "6.33473, 6.43545, 6.57135, 6.76714, 7.05881, 7.51102, 8.22316" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0986674, 0.147085, 0.227347, 0.380947, 0.689801, 1.31555, 2.56357", \
            "0.0988255, 0.147695, 0.228104, 0.381332, 0.690002, 1.31565, 2.56361", \
            "0.0988103, 0.147702, 0.228165, 0.381366, 0.69, 1.31565, 2.56362", \
            "0.0989454, 0.147742, 0.228165, 0.381367, 0.69, 1.31565, 2.56362", \
            "0.0988121, 0.147695, 0.22824, 0.381362, 0.69, 1.31564, 2.56361", \
            "0.0988263, 0.147703, 0.228165, 0.381366, 0.69, 1.31565, 2.5636", \
            "0.0988069, 0.147751, 0.228101, 0.381333, 0.690002, 1.31565, 2.56363" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.405416, 0.485028, 0.587578, 0.730135, 0.943406, 1.29794, 1.92766", \
            "0.406241, 0.485662, 0.588073, 0.730534, 0.943768, 1.29818, 1.92782", \
            "0.40627, 0.485543, 0.58805, 0.730538, 0.943723, 1.29814, 1.92782", \
            "0.406082, 0.485598, 0.588049, 0.730566, 0.943725, 1.29821, 1.92782", \
            "0.406263, 0.485633, 0.588051, 0.73052, 0.943758, 1.29816, 1.92781", \
            "0.406242, 0.485662, 0.588074, 0.730535, 0.94378, 1.29819, 1.92782", \
            "0.406268, 0.485611, 0.588034, 0.730509, 0.943747, 1.29815, 1.92781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.720425, 0.717903, 0.71581, 0.713986, 0.712505, 0.711916, 0.712917", \
            "0.720331, 0.717811, 0.715656, 0.713852, 0.712394, 0.711804, 0.712806", \
            "0.720424, 0.717913, 0.715767, 0.71395, 0.712486, 0.711901, 0.712903", \
            "0.7209, 0.718372, 0.716229, 0.714413, 0.712949, 0.712364, 0.713365", \
            "0.722076, 0.719562, 0.717413, 0.715604, 0.714139, 0.713553, 0.714553", \
            "0.724524, 0.722008, 0.719862, 0.718046, 0.716582, 0.715996, 0.716992", \
            "0.72876, 0.726244, 0.72409, 0.722286, 0.720823, 0.720236, 0.721231" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.750635, 0.741652, 0.729347, 0.712566, 0.691346, 0.667802, 0.645573", \
            "0.75048, 0.741498, 0.729194, 0.712401, 0.691181, 0.667642, 0.645413", \
            "0.750396, 0.741415, 0.72911, 0.712317, 0.691098, 0.667558, 0.645329", \
            "0.750355, 0.741374, 0.72907, 0.712277, 0.691057, 0.667518, 0.645289", \
            "0.750449, 0.741468, 0.729163, 0.712371, 0.691152, 0.667613, 0.645385", \
            "0.750859, 0.741878, 0.729574, 0.712782, 0.691563, 0.668025, 0.645798", \
            "0.751733, 0.742753, 0.730449, 0.713658, 0.69244, 0.668904, 0.646679" \
          );
        }
      }
    }
  }
}
