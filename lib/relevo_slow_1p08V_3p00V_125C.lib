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
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0432115, 0.0820308, 0.144935, 0.259524, 0.478756, 0.916608, 1.79198", \
            "0.0469423, 0.0856235, 0.149471, 0.264817, 0.48454, 0.922707, 1.79824", \
            "0.0636807, 0.100206, 0.163362, 0.279091, 0.499329, 0.93794, 1.81376", \
            "0.0912323, 0.140049, 0.204044, 0.317898, 0.5374, 0.975876, 1.85179", \
            "0.162227, 0.233258, 0.32558, 0.460725, 0.677216, 1.11086, 1.98359", \
            "0.304401, 0.409659, 0.541497, 0.729055, 1.01654, 1.47265, 2.33267", \
            "0.596023, 0.750579, 0.942928, 1.21023, 1.60461, 2.22609, 3.21184" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.026029, 0.0455324, 0.077846, 0.137091, 0.250667, 0.477631, 0.931457", \
            "0.0310519, 0.0506531, 0.0832857, 0.142755, 0.256437, 0.483471, 0.937324", \
            "0.0400495, 0.065085, 0.0976206, 0.157185, 0.271006, 0.498024, 0.9519", \
            "0.0452956, 0.0837575, 0.130202, 0.19344, 0.30684, 0.533586, 0.98721", \
            "0.0356679, 0.0983918, 0.175016, 0.279019, 0.42645, 0.656395, 1.10823", \
            "-0.0243364, 0.0716283, 0.189903, 0.351356, 0.581266, 0.9207, 1.41967", \
            "-0.21612, -0.0743582, 0.101881, 0.344156, 0.691249, 1.20476, 1.95897" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0364022, 0.0864552, 0.17432, 0.337586, 0.651645, 1.27977, 2.53603", \
            "0.0364423, 0.0872971, 0.174743, 0.337845, 0.651724, 1.27983, 2.53605", \
            "0.0430603, 0.0874929, 0.174876, 0.338027, 0.651857, 1.27984, 2.53609", \
            "0.0641613, 0.107361, 0.182123, 0.338018, 0.651883, 1.27987, 2.53609", \
            "0.10913, 0.16966, 0.253867, 0.38678, 0.665374, 1.27988, 2.53609", \
            "0.195018, 0.280007, 0.388994, 0.556258, 0.826902, 1.35903, 2.53952", \
            "0.355067, 0.483408, 0.640828, 0.860499, 1.20131, 1.78056, 2.82" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0176151, 0.0421145, 0.0850221, 0.164999, 0.318849, 0.626608, 1.24216", \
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
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0322644, 0.0342557, 0.0350918, 0.0354975, 0.0357067, 0.0358145, 0.0358701", \
            "0.0307026, 0.032559, 0.0339054, 0.0347904, 0.0353093, 0.035601, 0.0357546", \
            "0.0312873, 0.0317844, 0.0327257, 0.0338019, 0.0346314, 0.0351808, 0.0355", \
            "0.0361713, 0.0348801, 0.0341613, 0.0341562, 0.0345034, 0.0349595, 0.0353172", \
            "0.0558483, 0.0524534, 0.0488644, 0.0450655, 0.0416921, 0.0391346, 0.0375698", \
            "0.108693, 0.102595, 0.0953904, 0.0867104, 0.0764004, 0.0651191, 0.0548658", \
            "0.238498, 0.229808, 0.218413, 0.20297, 0.182789, 0.15725, 0.127786" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00772565, -0.0066065, -0.00614221, -0.00592283, -0.00581366, -0.0057544, -0.00572536", \
            "-0.00874121, -0.00747135, -0.00669358, -0.00624349, -0.00598453, -0.00584319, -0.00576936", \
            "-0.00829215, -0.00768708, -0.00701957, -0.00649841, -0.00614792, -0.00593685, -0.00581975", \
            "-0.00379899, -0.00472756, -0.00518984, -0.00537912, -0.00546852, -0.0055379, -0.00559508", \
            "0.0159565, 0.0125196, 0.00898943, 0.0055346, 0.00241581, -0.000239381, -0.00229103", \
            "0.0690939, 0.0633242, 0.0560786, 0.0470411, 0.0366803, 0.0259544, 0.0162009", \
            "0.199303, 0.191407, 0.180562, 0.165162, 0.144115, 0.117605, 0.0887442" \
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
