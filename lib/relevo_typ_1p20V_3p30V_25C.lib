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
    cell_leakage_power : 0.465154;
    leakage_power () {
      when : "A";
      value : 0.537154;
    }
    leakage_power () {
      when : "!A";
      value : 0.393153;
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
      capacitance : 0.00504665;
      rise_capacitance : 0.00504765;
      fall_capacitance : 0.00504566;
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
            "0.0408445, 0.0639128, 0.104556, 0.178605, 0.319492, 0.599928, 1.15981", \
            "0.066166, 0.0980291, 0.139977, 0.21214, 0.351903, 0.631931, 1.19175", \
            "0.108021, 0.150567, 0.205817, 0.287452, 0.424023, 0.700854, 1.25852", \
            "0.171316, 0.22771, 0.298239, 0.40006, 0.557621, 0.829918, 1.38181", \
            "0.285323, 0.361074, 0.454574, 0.584717, 0.781151, 1.0976, 1.64159", \
            "0.495628, 0.597577, 0.723298, 0.896243, 1.14864, 1.54329, 2.17755", \
            "0.892835, 1.02914, 1.19856, 1.43157, 1.76769, 2.27627, 3.06753" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.024842, 0.041975, 0.0646888, 0.106626, 0.186466, 0.34588, 0.664601", \
            "0.024303, 0.051742, 0.085697, 0.132207, 0.211598, 0.370552, 0.688978", \
            "0.0122049, 0.0510734, 0.0995235, 0.166676, 0.263487, 0.422396, 0.73951", \
            "-0.0191742, 0.0335063, 0.0987126, 0.188519, 0.318154, 0.513496, 0.83126", \
            "-0.0923701, -0.0222238, 0.0650023, 0.185685, 0.359934, 0.620982, 1.01327", \
            "-0.254839, -0.161868, -0.0451703, 0.116704, 0.351154, 0.702482, 1.22649", \
            "-0.599219, -0.47741, -0.322376, -0.105865, 0.208697, 0.681653, 1.38739" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0264589, 0.054823, 0.111062, 0.214346, 0.412853, 0.810899, 1.607", \
            "0.0425363, 0.071508, 0.118018, 0.214623, 0.413023, 0.810893, 1.607", \
            "0.0652749, 0.102211, 0.153689, 0.238071, 0.417958, 0.81092, 1.60698", \
            "0.0983436, 0.144216, 0.204726, 0.299684, 0.46289, 0.822013, 1.60701", \
            "0.152597, 0.213858, 0.289394, 0.40038, 0.584612, 0.912806, 1.63065", \
            "0.245179, 0.327781, 0.429974, 0.570549, 0.785139, 1.1552, 1.81306", \
            "0.411807, 0.519747, 0.659755, 0.850687, 1.12434, 1.5557, 2.29686" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0190054, 0.0319999, 0.0589146, 0.114244, 0.219081, 0.430114, 0.852303", \
            "0.0362703, 0.0559317, 0.0806805, 0.123998, 0.220316, 0.430119, 0.852291", \
            "0.0635302, 0.0920277, 0.125904, 0.173236, 0.253396, 0.437672, 0.8523", \
            "0.102306, 0.142696, 0.18851, 0.249783, 0.342348, 0.501804, 0.868908", \
            "0.167248, 0.225527, 0.290936, 0.374889, 0.493541, 0.680137, 0.999019", \
            "0.279804, 0.363427, 0.458444, 0.579358, 0.742883, 0.981989, 1.35606", \
            "0.480616, 0.599441, 0.737515, 0.913679, 1.1491, 1.47925, 1.95923" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0387454, 0.0392491, 0.0405602, 0.0418502, 0.043036, 0.0438277, 0.0442905", \
            "0.0481617, 0.0460082, 0.044242, 0.0434688, 0.0434025, 0.0437356, 0.0441086", \
            "0.0697994, 0.0657609, 0.0611415, 0.0561446, 0.0520174, 0.048779, 0.0468127", \
            "0.109504, 0.103193, 0.0959231, 0.0872119, 0.0771554, 0.0669691, 0.0584505", \
            "0.190593, 0.181971, 0.171002, 0.157105, 0.139761, 0.118655, 0.0966334", \
            "0.354341, 0.34339, 0.328662, 0.308136, 0.280639, 0.244926, 0.201594", \
            "0.683518, 0.670201, 0.651561, 0.62405, 0.583847, 0.527792, 0.45532" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.05, 0.15, 0.35, 0.7, 1.4, 2.8, 5.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0108469, -0.0101741, -0.00940341, -0.00879791, -0.00840272, -0.00815488, -0.0080182", \
            "-0.00208866, -0.00396347, -0.00524482, -0.00609988, -0.00671046, -0.00715336, -0.00745028", \
            "0.0194555, 0.014984, 0.0104843, 0.00610879, 0.00217408, -0.00116811, -0.00373306", \
            "0.0592345, 0.0526416, 0.0447781, 0.0356286, 0.0258838, 0.0164049, 0.008253", \
            "0.140434, 0.131749, 0.120345, 0.1052, 0.0864173, 0.0653563, 0.0447851", \
            "0.304394, 0.293643, 0.278707, 0.257171, 0.22709, 0.18812, 0.144403", \
            "0.633789, 0.621012, 0.602566, 0.574592, 0.532371, 0.470975, 0.391604" \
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
    cell_leakage_power : 11.5721;
    leakage_power () {
      when : "A";
      value : 13.7931;
    }
    leakage_power () {
      when : "!A";
      value : 9.3512;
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
      capacitance : 0.00590616;
      rise_capacitance : 0.00590447;
      fall_capacitance : 0.00590786;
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
            "0.31811, 0.354188, 0.398849, 0.468766, 0.604179, 0.880561, 1.43801", \
            "0.358215, 0.394339, 0.438921, 0.508932, 0.644391, 0.920793, 1.4783", \
            "0.401284, 0.437299, 0.48183, 0.551864, 0.687299, 0.963842, 1.52144", \
            "0.496627, 0.532564, 0.577102, 0.647154, 0.782566, 1.05901, 1.61664", \
            "0.701102, 0.736935, 0.781409, 0.851417, 0.98669, 1.26295, 1.82039", \
            "1.12061, 1.15555, 1.19955, 1.26927, 1.4041, 1.6795, 2.23613", \
            "1.92914, 1.96408, 2.00797, 2.07702, 2.21049, 2.48372, 3.03828" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.48018, 0.5132, 0.554956, 0.615719, 0.712392, 0.889035, 1.23581", \
            "0.504331, 0.537078, 0.578818, 0.639504, 0.73619, 0.912822, 1.25958", \
            "0.535394, 0.568125, 0.609849, 0.670562, 0.767219, 0.943859, 1.29062", \
            "0.598682, 0.631359, 0.673121, 0.73383, 0.83041, 1.00706, 1.35384", \
            "0.703185, 0.736005, 0.777727, 0.838401, 0.934895, 1.11153, 1.45842", \
            "0.854854, 0.887701, 0.929371, 0.99019, 1.08688, 1.26363, 1.6104", \
            "1.07457, 1.10744, 1.14911, 1.20986, 1.30657, 1.48338, 1.83043" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0616731, 0.0897318, 0.131901, 0.220885, 0.413055, 0.810288, 1.60635", \
            "0.0614754, 0.0895527, 0.131788, 0.220813, 0.413039, 0.810253, 1.60636", \
            "0.0613343, 0.0894599, 0.131647, 0.220708, 0.413028, 0.810285, 1.60636", \
            "0.0608956, 0.0888455, 0.131404, 0.220645, 0.412918, 0.810259, 1.60636", \
            "0.0600371, 0.0883888, 0.130751, 0.220308, 0.412913, 0.810274, 1.60636", \
            "0.0566561, 0.0851024, 0.128668, 0.21952, 0.412901, 0.810264, 1.60635", \
            "0.0583636, 0.0867849, 0.130363, 0.220529, 0.413057, 0.81021, 1.60637" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0506836, 0.0754546, 0.10845, 0.161346, 0.26336, 0.47985, 0.93336", \
            "0.0506869, 0.0756509, 0.108407, 0.161351, 0.263187, 0.479868, 0.933361", \
            "0.0506962, 0.0757274, 0.108259, 0.161323, 0.26331, 0.479846, 0.93332", \
            "0.0504542, 0.0756565, 0.108305, 0.161377, 0.263367, 0.479915, 0.933381", \
            "0.0507989, 0.075233, 0.108129, 0.161538, 0.263399, 0.479759, 0.933366", \
            "0.0507678, 0.0757724, 0.108513, 0.161366, 0.263705, 0.480005, 0.933416", \
            "0.0510901, 0.0756878, 0.108841, 0.161483, 0.263767, 0.480354, 0.933888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.149697, 0.143535, 0.138301, 0.133358, 0.129417, 0.126505, 0.124765", \
            "0.149355, 0.143208, 0.137966, 0.133099, 0.129184, 0.126307, 0.124614", \
            "0.150005, 0.143896, 0.138654, 0.133845, 0.129937, 0.127153, 0.125534", \
            "0.155068, 0.14901, 0.143848, 0.139078, 0.135163, 0.132312, 0.130735", \
            "0.170857, 0.164965, 0.159934, 0.155176, 0.1511, 0.14806, 0.146317", \
            "0.208094, 0.202655, 0.197971, 0.193133, 0.188514, 0.184488, 0.181886", \
            "0.281768, 0.276019, 0.270807, 0.265066, 0.259085, 0.253042, 0.24839" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.161666, 0.156471, 0.152507, 0.149783, 0.14782, 0.146326, 0.145203", \
            "0.157274, 0.152019, 0.148014, 0.145251, 0.143258, 0.141754, 0.140652", \
            "0.155754, 0.150481, 0.146473, 0.143689, 0.141679, 0.140176, 0.139071", \
            "0.155971, 0.150712, 0.146696, 0.143885, 0.141859, 0.140353, 0.139262", \
            "0.159113, 0.153836, 0.149811, 0.146985, 0.144926, 0.143416, 0.142349", \
            "0.165118, 0.1598, 0.155685, 0.152784, 0.150709, 0.149175, 0.148096", \
            "0.174982, 0.169642, 0.165506, 0.162569, 0.160436, 0.158902, 0.157827" \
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
    cell_leakage_power : 79.657;
    leakage_power () {
      when : "A";
      value : 101.464;
    }
    leakage_power () {
      when : "!A";
      value : 57.8498;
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
      capacitance : 0.00387565;
      rise_capacitance : 0.00387575;
      fall_capacitance : 0.00387555;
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
            "1.22914, 1.26524, 1.31411, 1.39348, 1.53949, 1.82879, 2.40141", \
            "1.26946, 1.30556, 1.35445, 1.43383, 1.57981, 1.8691, 2.44171", \
            "1.31398, 1.35007, 1.39898, 1.47834, 1.62434, 1.91362, 2.48623", \
            "1.40592, 1.44201, 1.4909, 1.57031, 1.71628, 2.00557, 2.57818", \
            "1.59146, 1.62759, 1.67648, 1.75587, 1.90185, 2.19115, 2.76375", \
            "1.95369, 1.98981, 2.03866, 2.11804, 2.26402, 2.55331, 3.12594", \
            "2.60465, 2.64082, 2.68966, 2.76904, 2.91505, 3.20435, 3.77696" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "2.7958, 2.87409, 2.97276, 3.11085, 3.3141, 3.62867, 4.12625", \
            "2.83235, 2.91062, 3.00929, 3.14737, 3.35064, 3.66522, 4.16284", \
            "2.87011, 2.94833, 3.04704, 3.18514, 3.38838, 3.70296, 4.20056", \
            "2.94739, 3.02553, 3.12422, 3.26227, 3.46556, 3.78014, 4.27772", \
            "3.10181, 3.18006, 3.27874, 3.41682, 3.62009, 3.93466, 4.43221", \
            "3.38247, 3.46072, 3.55937, 3.6974, 3.90061, 4.21514, 4.71272", \
            "3.83593, 3.91413, 4.01278, 4.15077, 4.35397, 4.66849, 5.16603" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0511554, 0.0839347, 0.135844, 0.233958, 0.431287, 0.833461, 1.63133", \
            "0.0511563, 0.083837, 0.135836, 0.233886, 0.431279, 0.833461, 1.63133", \
            "0.0511552, 0.0838406, 0.13584, 0.233887, 0.431282, 0.833461, 1.63133", \
            "0.0511652, 0.0838522, 0.135784, 0.233887, 0.431328, 0.833486, 1.63133", \
            "0.0511441, 0.0838532, 0.135825, 0.233887, 0.43128, 0.833461, 1.63133", \
            "0.0511667, 0.0838574, 0.135891, 0.233888, 0.431327, 0.83346, 1.63133", \
            "0.0509393, 0.0839377, 0.135809, 0.23396, 0.431275, 0.833453, 1.6313" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.238504, 0.306916, 0.385673, 0.488833, 0.637695, 0.880216, 1.3113", \
            "0.238642, 0.306882, 0.385676, 0.488815, 0.63767, 0.880201, 1.3113", \
            "0.23849, 0.306732, 0.385518, 0.48881, 0.637689, 0.880212, 1.3113", \
            "0.238702, 0.306749, 0.38567, 0.488791, 0.63757, 0.880189, 1.31129", \
            "0.238625, 0.306721, 0.385649, 0.488785, 0.637539, 0.880179, 1.31127", \
            "0.238648, 0.306848, 0.38555, 0.488737, 0.637597, 0.880078, 1.31118", \
            "0.238527, 0.306484, 0.385351, 0.488644, 0.637499, 0.879917, 1.31111" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.903078, 0.899147, 0.895561, 0.892427, 0.89004, 0.888407, 0.887793", \
            "0.903368, 0.899424, 0.895877, 0.892723, 0.890325, 0.888694, 0.888078", \
            "0.904151, 0.900203, 0.896659, 0.893504, 0.891113, 0.889474, 0.888859", \
            "0.905977, 0.902038, 0.89846, 0.895336, 0.892943, 0.891301, 0.890694", \
            "0.909719, 0.905787, 0.902237, 0.899087, 0.896689, 0.895056, 0.894443", \
            "0.916512, 0.912572, 0.908989, 0.905867, 0.903475, 0.901834, 0.901225", \
            "0.927995, 0.924061, 0.920476, 0.917351, 0.914968, 0.913334, 0.912722" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.08829, 1.07644, 1.06052, 1.03858, 1.01, 0.976907, 0.944757", \
            "1.08827, 1.07643, 1.06051, 1.03856, 1.00998, 0.976895, 0.944735", \
            "1.08843, 1.0766, 1.06068, 1.03873, 1.01015, 0.977063, 0.9449", \
            "1.08891, 1.07706, 1.06114, 1.0392, 1.01062, 0.97753, 0.945372", \
            "1.09005, 1.07823, 1.06231, 1.04037, 1.01178, 0.978703, 0.946536", \
            "1.09252, 1.0807, 1.06477, 1.04284, 1.01425, 0.981164, 0.949027", \
            "1.09415, 1.0823, 1.06637, 1.04442, 1.01584, 0.982741, 0.950623" \
          );
        }
      }
    }
  }
}
