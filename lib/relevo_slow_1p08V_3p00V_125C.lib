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
    index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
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
      capacitance : 0.00483354;
      rise_capacitance : 0.00483357;
      fall_capacitance : 0.00483351;
      max_transition : 5.6;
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
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0532287, 0.090936, 0.154635, 0.270362, 0.490388, 0.928776, 1.80444", \
            "0.0804957, 0.125058, 0.186461, 0.301195, 0.521194, 0.959869, 1.83583", \
            "0.120091, 0.178676, 0.255971, 0.370851, 0.588192, 1.02522, 1.9004", \
            "0.177988, 0.253281, 0.35043, 0.492875, 0.713602, 1.14595, 2.01746", \
            "0.277829, 0.377515, 0.502502, 0.681506, 0.956572, 1.39897, 2.26133", \
            "0.454664, 0.587715, 0.753353, 0.984907, 1.33119, 1.88396, 2.76964", \
            "0.777223, 0.955176, 1.17691, 1.48422, 1.93368, 2.63049, 3.73871" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0360602, 0.0562372, 0.0890525, 0.148574, 0.262231, 0.489301, 0.943165", \
            "0.0441944, 0.0780003, 0.118516, 0.178235, 0.291775, 0.518691, 0.972431", \
            "0.0443652, 0.0933903, 0.15366, 0.234948, 0.353005, 0.579062, 1.03218", \
            "0.0310865, 0.0982209, 0.18036, 0.291701, 0.449985, 0.687648, 1.13892", \
            "-0.0104981, 0.0800681, 0.191571, 0.343674, 0.560196, 0.87974, 1.35679", \
            "-0.116167, 0.00586772, 0.15686, 0.363918, 0.65985, 1.09684, 1.73911", \
            "-0.355829, -0.193048, 0.0105926, 0.291276, 0.69427, 1.29184, 2.16999" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0371162, 0.0872973, 0.174958, 0.337959, 0.651884, 1.27988, 2.53607", \
            "0.0574188, 0.0976687, 0.176555, 0.337946, 0.651798, 1.27987, 2.53607", \
            "0.0820311, 0.134915, 0.207348, 0.348657, 0.651868, 1.27987, 2.53609", \
            "0.119393, 0.181853, 0.26958, 0.404872, 0.676599, 1.27989, 2.53609", \
            "0.179547, 0.259968, 0.364445, 0.526513, 0.789505, 1.33238, 2.53608", \
            "0.278715, 0.388126, 0.523191, 0.716997, 1.03026, 1.55934, 2.6443", \
            "0.450253, 0.599267, 0.782682, 1.03398, 1.40973, 2.03824, 3.09908" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0218898, 0.0428461, 0.0860641, 0.165657, 0.319316, 0.626889, 1.24226", \
            "0.0421215, 0.0657562, 0.0978309, 0.168293, 0.319198, 0.626856, 1.24229", \
            "0.071708, 0.106233, 0.1476, 0.207675, 0.33397, 0.626889, 1.24226", \
            "0.11312, 0.161587, 0.217167, 0.293902, 0.410122, 0.659699, 1.24233", \
            "0.181955, 0.251288, 0.329357, 0.431807, 0.580594, 0.814609, 1.31138", \
            "0.296606, 0.397848, 0.511328, 0.656049, 0.854998, 1.15471, 1.6243", \
            "0.49485, 0.641404, 0.807767, 1.01855, 1.30038, 1.70213, 2.30346" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0305986, 0.0319177, 0.033184, 0.0342692, 0.0349828, 0.03541, 0.0356389", \
            "0.0339693, 0.0331968, 0.0331758, 0.03369, 0.034352, 0.0349411, 0.0353273", \
            "0.0432605, 0.0410338, 0.0387704, 0.0371929, 0.0361935, 0.0357836, 0.035696", \
            "0.0610064, 0.0572131, 0.0531575, 0.0487026, 0.0444534, 0.0409741, 0.0386602", \
            "0.0979961, 0.09227, 0.0856293, 0.0777626, 0.0685703, 0.05888, 0.0504505", \
            "0.173371, 0.165718, 0.155997, 0.143393, 0.127572, 0.108302, 0.0877234", \
            "0.32563, 0.315938, 0.302922, 0.284667, 0.259774, 0.227259, 0.187778" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00882803, -0.00777327, -0.00696132, -0.00642629, -0.00609339, -0.00590308, -0.00580147", \
            "-0.00590399, -0.00627206, -0.00623895, -0.00605925, -0.00590022, -0.00579578, -0.00574313", \
            "0.0032778, 0.00110634, -0.000704176, -0.00215325, -0.0032614, -0.00412372, -0.00475532", \
            "0.021159, 0.0173527, 0.0132715, 0.00908615, 0.00515833, 0.00172001, -0.000998748", \
            "0.0583464, 0.0528904, 0.0461671, 0.0379971, 0.0289174, 0.0197813, 0.0116713", \
            "0.134019, 0.126943, 0.117502, 0.10463, 0.0880583, 0.0686908, 0.0490875", \
            "0.286591, 0.27792, 0.26575, 0.247944, 0.22247, 0.188264, 0.148294" \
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
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 186.824;
    leakage_power () {
      when : "A";
      value : 185.884;
    }
    leakage_power () {
      when : "!A";
      value : 187.763;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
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
      capacitance : 0.00564902;
      rise_capacitance : 0.00564773;
      fall_capacitance : 0.00565031;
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
            "0.851355, 0.913431, 0.989959, 1.10236, 1.30907, 1.73482, 2.60154", \
            "0.891028, 0.952931, 1.02958, 1.14208, 1.34872, 1.77451, 2.64132", \
            "0.929729, 0.991849, 1.06843, 1.1809, 1.38775, 1.81361, 2.68046", \
            "1.0149, 1.07699, 1.15358, 1.26606, 1.47305, 1.89913, 2.76623", \
            "1.21078, 1.27295, 1.3495, 1.46181, 1.66906, 2.09527, 2.96254", \
            "1.63598, 1.69804, 1.77465, 1.8873, 2.09463, 2.52102, 3.38832", \
            "2.52381, 2.58558, 2.66221, 2.77512, 2.98284, 3.40935, 4.27642" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.04633, 1.09749, 1.16155, 1.25336, 1.39702, 1.65341, 2.14924", \
            "1.05923, 1.11037, 1.17446, 1.26623, 1.40996, 1.6663, 2.16214", \
            "1.08399, 1.13474, 1.19878, 1.29052, 1.43421, 1.69056, 2.1864", \
            "1.14469, 1.19531, 1.2593, 1.35094, 1.49456, 1.75093, 2.24677", \
            "1.27294, 1.32364, 1.38754, 1.4792, 1.62279, 1.87909, 2.37489", \
            "1.48968, 1.54045, 1.6042, 1.69581, 1.83938, 2.09564, 2.59146", \
            "1.80665, 1.85754, 1.92148, 2.01315, 2.15686, 2.41323, 2.90904" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.112959, 0.160056, 0.229337, 0.363034, 0.655716, 1.27927, 2.5354", \
            "0.112953, 0.159584, 0.229374, 0.362933, 0.655702, 1.27926, 2.53541", \
            "0.11258, 0.159989, 0.229176, 0.362961, 0.655589, 1.27927, 2.53541", \
            "0.112582, 0.159278, 0.229115, 0.362724, 0.655554, 1.27926, 2.5354", \
            "0.112015, 0.159615, 0.22884, 0.362685, 0.655611, 1.27924, 2.53541", \
            "0.111505, 0.159083, 0.228737, 0.362441, 0.655483, 1.27927, 2.5354", \
            "0.110698, 0.158166, 0.227897, 0.361904, 0.655334, 1.27926, 2.53541" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0800936, 0.118017, 0.168267, 0.247423, 0.396323, 0.70917, 1.36636", \
            "0.0800764, 0.11849, 0.167929, 0.247434, 0.396239, 0.7092, 1.36636", \
            "0.0800392, 0.117938, 0.167988, 0.247339, 0.396294, 0.709188, 1.36636", \
            "0.0797845, 0.117966, 0.168031, 0.247435, 0.396336, 0.709227, 1.36636", \
            "0.0798324, 0.118001, 0.168365, 0.247331, 0.396332, 0.70923, 1.36638", \
            "0.0799941, 0.118666, 0.168284, 0.247343, 0.39632, 0.70924, 1.36638", \
            "0.0802163, 0.11886, 0.168429, 0.247784, 0.396784, 0.709499, 1.36644" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.158908, 0.1533, 0.148183, 0.14255, 0.13636, 0.130672, 0.126566", \
            "0.158309, 0.15268, 0.147578, 0.141969, 0.135782, 0.130123, 0.126049", \
            "0.157482, 0.151881, 0.146787, 0.141184, 0.135055, 0.129443, 0.125415", \
            "0.156897, 0.151309, 0.146239, 0.140667, 0.134612, 0.129103, 0.125185", \
            "0.159764, 0.154182, 0.149135, 0.143581, 0.137618, 0.132178, 0.128345", \
            "0.170726, 0.16517, 0.160155, 0.154698, 0.148792, 0.143401, 0.139579", \
            "0.198424, 0.19293, 0.188027, 0.182748, 0.177006, 0.171612, 0.167633" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.150348, 0.146399, 0.143255, 0.141038, 0.139565, 0.138523, 0.137737", \
            "0.146927, 0.142967, 0.139823, 0.137601, 0.136136, 0.135073, 0.134292", \
            "0.145066, 0.141077, 0.137915, 0.135684, 0.134197, 0.133142, 0.132361", \
            "0.143101, 0.139096, 0.135923, 0.133676, 0.132177, 0.131109, 0.130335", \
            "0.14272, 0.138718, 0.135541, 0.133285, 0.131767, 0.130691, 0.129915", \
            "0.145279, 0.141273, 0.138088, 0.135815, 0.134283, 0.133196, 0.132426", \
            "0.150337, 0.146297, 0.143061, 0.140724, 0.139145, 0.138018, 0.137238" \
          );
        }
      }
    }
  }
  cell (LSCA_X1) {
    area : 86.4864;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 1.32);
    output_voltage_range (3, 3.6);
    cell_leakage_power : 1246.84;
    leakage_power () {
      when : "A";
      value : 1530.77;
    }
    leakage_power () {
      when : "!A";
      value : 962.902;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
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
      capacitance : 0.00377916;
      rise_capacitance : 0.00377939;
      fall_capacitance : 0.00377894;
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
            "2.0719, 2.12954, 2.20729, 2.33258, 2.56141, 3.01391, 3.90992", \
            "2.11142, 2.16904, 2.24685, 2.3721, 2.60093, 3.05343, 3.94945", \
            "2.15456, 2.21221, 2.28999, 2.41524, 2.64412, 3.09658, 3.99259", \
            "2.24633, 2.30394, 2.38176, 2.507, 2.73584, 3.18834, 4.08439", \
            "2.43531, 2.49288, 2.57069, 2.69597, 2.92477, 3.37726, 4.27328", \
            "2.81422, 2.87184, 2.94964, 3.07488, 3.30374, 3.75622, 4.65224", \
            "3.54813, 3.60575, 3.68354, 3.80879, 4.03765, 4.49012, 5.38616" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "4.80905, 4.93469, 5.0918, 5.30993, 5.62778, 6.11329, 6.86734", \
            "4.84734, 4.97292, 5.1301, 5.34815, 5.66607, 6.15152, 6.90559", \
            "4.88627, 5.01176, 5.16892, 5.38705, 5.70485, 6.1904, 6.94441", \
            "4.96611, 5.09161, 5.24873, 5.46684, 5.78476, 6.27023, 7.02427", \
            "5.12846, 5.25406, 5.4112, 5.62929, 5.94717, 6.43265, 7.18669", \
            "5.45096, 5.57652, 5.73375, 5.95178, 6.26967, 6.75511, 7.50914", \
            "6.03453, 6.1602, 6.31725, 6.53535, 6.85318, 7.33855, 8.0926" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0799134, 0.13272, 0.214552, 0.368038, 0.678546, 1.31262, 2.57334", \
            "0.0797046, 0.132664, 0.214548, 0.368041, 0.678549, 1.31262, 2.57334", \
            "0.0799067, 0.132755, 0.214557, 0.367992, 0.678672, 1.31263, 2.57334", \
            "0.0798724, 0.132606, 0.214557, 0.368053, 0.678673, 1.31264, 2.57334", \
            "0.0800743, 0.132737, 0.214548, 0.368011, 0.678632, 1.31264, 2.57334", \
            "0.0800145, 0.132575, 0.214551, 0.367985, 0.678615, 1.31264, 2.57334", \
            "0.0796834, 0.132624, 0.214413, 0.368045, 0.678609, 1.31265, 2.57334" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.365134, 0.471358, 0.594351, 0.755494, 0.986405, 1.35631, 1.99779", \
            "0.365187, 0.471307, 0.59429, 0.755537, 0.986361, 1.35624, 1.99779", \
            "0.365214, 0.471418, 0.594419, 0.755551, 0.986349, 1.3563, 1.9978", \
            "0.365208, 0.471417, 0.59442, 0.755474, 0.986353, 1.35627, 1.99778", \
            "0.365158, 0.471346, 0.594413, 0.755471, 0.986324, 1.35622, 1.99778", \
            "0.365146, 0.471281, 0.594238, 0.755436, 0.986344, 1.35617, 1.99773", \
            "0.36511, 0.47124, 0.594313, 0.75538, 0.986247, 1.3561, 1.9976" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.73018, 0.727426, 0.724979, 0.722928, 0.721265, 0.720234, 0.719908", \
            "0.730168, 0.727423, 0.724986, 0.722929, 0.721262, 0.720231, 0.719906", \
            "0.730407, 0.727652, 0.725212, 0.723154, 0.721498, 0.72046, 0.720137", \
            "0.7311, 0.728354, 0.725913, 0.723858, 0.722195, 0.721156, 0.720843", \
            "0.732737, 0.729972, 0.727536, 0.725479, 0.723823, 0.722778, 0.722463", \
            "0.73595, 0.733201, 0.730759, 0.728697, 0.727043, 0.725999, 0.725692", \
            "0.741514, 0.738769, 0.736323, 0.734266, 0.732616, 0.731572, 0.73127" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.862573, 0.853412, 0.84117, 0.824412, 0.802774, 0.777818, 0.753405", \
            "0.862543, 0.85338, 0.841134, 0.824387, 0.802737, 0.777788, 0.753368", \
            "0.862607, 0.853446, 0.841199, 0.824453, 0.802801, 0.777849, 0.753431", \
            "0.862822, 0.853664, 0.841412, 0.824662, 0.803025, 0.778068, 0.753652", \
            "0.863352, 0.854194, 0.841948, 0.825197, 0.803552, 0.778595, 0.754172", \
            "0.864586, 0.855414, 0.843181, 0.82642, 0.804787, 0.77983, 0.755407", \
            "0.866955, 0.857795, 0.845551, 0.828799, 0.807154, 0.782196, 0.757778" \
          );
        }
      }
    }
  }
}
