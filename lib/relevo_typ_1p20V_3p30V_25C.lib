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
    cell_leakage_power : 0.465151;
    leakage_power () {
      when : "A";
      value : 0.537143;
    }
    leakage_power () {
      when : "!A";
      value : 0.393158;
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
      capacitance : 0.0050493;
      rise_capacitance : 0.00505016;
      fall_capacitance : 0.00504845;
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
            "0.0275812, 0.0525932, 0.092541, 0.165634, 0.305686, 0.58552, 1.14505", \
            "0.0333471, 0.0575472, 0.0985543, 0.172729, 0.313522, 0.593794, 1.15359", \
            "0.0490174, 0.0748158, 0.114388, 0.187963, 0.328764, 0.609292, 1.16927", \
            "0.0773711, 0.11225, 0.15868, 0.23039, 0.369241, 0.648595, 1.20809", \
            "0.154, 0.206628, 0.273331, 0.370387, 0.519587, 0.79239, 1.34596", \
            "0.316402, 0.396584, 0.495452, 0.632716, 0.837978, 1.16883, 1.71773", \
            "0.668152, 0.786667, 0.933254, 1.13481, 1.4265, 1.8733, 2.58486" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0174307, 0.0313028, 0.0539218, 0.0954804, 0.17521, 0.334574, 0.653253", \
            "0.0230322, 0.0369046, 0.0599138, 0.101775, 0.181641, 0.341058, 0.659781", \
            "0.0256133, 0.0467373, 0.072372, 0.114023, 0.193816, 0.353197, 0.671851", \
            "0.0220583, 0.0528538, 0.0913126, 0.144026, 0.224575, 0.383265, 0.701425", \
            "-0.00954556, 0.039718, 0.100874, 0.184921, 0.306422, 0.489408, 0.804743", \
            "-0.114867, -0.0406335, 0.0517765, 0.179419, 0.363911, 0.6402, 1.05494", \
            "-0.400557, -0.293442, -0.158315, 0.0298246, 0.302585, 0.712164, 1.32259" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0226245, 0.0543736, 0.110078, 0.213573, 0.412617, 0.810713, 1.60691", \
            "0.0226849, 0.055057, 0.110811, 0.213992, 0.412755, 0.810818, 1.60696", \
            "0.0334627, 0.058486, 0.110734, 0.21423, 0.41296, 0.810872, 1.60698", \
            "0.0487023, 0.0808789, 0.125636, 0.218055, 0.412909, 0.810883, 1.60696", \
            "0.0891632, 0.132744, 0.19122, 0.282144, 0.447716, 0.815114, 1.60697", \
            "0.16662, 0.231674, 0.311493, 0.426496, 0.61627, 0.94543, 1.64949", \
            "0.3178, 0.41365, 0.533966, 0.697841, 0.937983, 1.33665, 2.01767" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0116425, 0.0284259, 0.0579609, 0.112866, 0.218469, 0.429691, 0.852139", \
            "0.0139046, 0.0286825, 0.0586365, 0.113712, 0.218923, 0.429938, 0.852239", \
            "0.024805, 0.04013, 0.0632354, 0.114086, 0.218998, 0.430016, 0.852364", \
            "0.043716, 0.0657666, 0.0928824, 0.134896, 0.225001, 0.430121, 0.852335", \
            "0.0915943, 0.128979, 0.171577, 0.229539, 0.317759, 0.479615, 0.85925", \
            "0.184476, 0.246803, 0.316874, 0.40684, 0.532499, 0.727185, 1.048", \
            "0.368189, 0.468719, 0.58397, 0.73072, 0.92733, 1.20742, 1.62848" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0410954, 0.0435948, 0.0442699, 0.0445798, 0.0447314, 0.0448064, 0.0448454", \
            "0.0376346, 0.0393492, 0.0410877, 0.0425776, 0.0435751, 0.0441765, 0.0445036", \
            "0.0412848, 0.0405708, 0.0408652, 0.0416442, 0.0427007, 0.0435541, 0.0441018", \
            "0.0533881, 0.0506622, 0.0477752, 0.0458804, 0.0448099, 0.0444009, 0.0444149", \
            "0.0980504, 0.0922439, 0.0856934, 0.0778423, 0.0692757, 0.0609854, 0.0544419", \
            "0.213906, 0.204825, 0.193142, 0.178042, 0.159009, 0.135402, 0.109866", \
            "0.495276, 0.483116, 0.466394, 0.442294, 0.408428, 0.363091, 0.305883" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00991977, -0.00852648, -0.00817377, -0.00802536, -0.00795784, -0.0079152, -0.00789539", \
            "-0.0117415, -0.0103939, -0.00938403, -0.00873555, -0.0083414, -0.00811479, -0.00799477", \
            "-0.00863864, -0.00889563, -0.00870505, -0.00841638, -0.00818889, -0.00804065, -0.0079581", \
            "0.00306904, 0.000351046, -0.00187599, -0.00363917, -0.00501526, -0.00606625, -0.00680507", \
            "0.0477653, 0.0416356, 0.0345471, 0.0265961, 0.0184328, 0.0107266, 0.00426865", \
            "0.163781, 0.154695, 0.142608, 0.126245, 0.105415, 0.0813782, 0.0572912", \
            "0.445439, 0.43364, 0.416898, 0.392048, 0.35576, 0.305621, 0.245026" \
          );
        }
      }
    }
  }
  cell (HVINV_X4) {
    area : 23.5872;
    cell_leakage_power : 1.8447;
    leakage_power () {
      when : "A";
      value : 2.14549;
    }
    leakage_power () {
      when : "!A";
      value : 1.54391;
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
      capacitance : 0.0195213;
      rise_capacitance : 0.0195219;
      fall_capacitance : 0.0195207;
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
            "0.0173281, 0.0255121, 0.0371692, 0.0564454, 0.0919771, 0.162235, 0.302278", \
            "0.0256464, 0.0315775, 0.042132, 0.0616369, 0.0981548, 0.169383, 0.310138", \
            "0.0375871, 0.0466249, 0.0596052, 0.0786339, 0.113966, 0.18465, 0.325426", \
            "0.061797, 0.074195, 0.0914911, 0.117352, 0.158248, 0.227217, 0.365951", \
            "0.129643, 0.149162, 0.17571, 0.214432, 0.272817, 0.366514, 0.516459", \
            "0.279319, 0.308891, 0.349582, 0.408135, 0.494839, 0.627469, 0.833771", \
            "0.613969, 0.657065, 0.716877, 0.803736, 0.932325, 1.12724, 1.42075" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0114441, 0.0161335, 0.0226349, 0.0334162, 0.0535392, 0.0934796, 0.1732", \
            "0.0165431, 0.021603, 0.0282263, 0.0390834, 0.0595007, 0.0997777, 0.179629", \
            "0.0157036, 0.0234765, 0.0341696, 0.0495394, 0.0720258, 0.112057, 0.191855", \
            "0.00774634, 0.019063, 0.0346548, 0.0571255, 0.0908746, 0.141829, 0.222662", \
            "-0.0319315, -0.0140861, 0.0106598, 0.0466055, 0.10031, 0.181525, 0.303831", \
            "-0.148732, -0.122005, -0.0845506, -0.0300824, 0.0509648, 0.174436, 0.360132", \
            "-0.44862, -0.410617, -0.357174, -0.278073, -0.159309, 0.0225504, 0.297112" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0122362, 0.0201686, 0.0340955, 0.0599625, 0.109721, 0.209244, 0.408292", \
            "0.01415, 0.0206513, 0.0343001, 0.0607424, 0.110274, 0.209678, 0.408441", \
            "0.0227131, 0.0310511, 0.0415974, 0.0638337, 0.110417, 0.209768, 0.408669", \
            "0.0354812, 0.0458576, 0.0610513, 0.0858226, 0.125868, 0.214112, 0.408614", \
            "0.0690856, 0.0849216, 0.107146, 0.139603, 0.190549, 0.278666, 0.443968", \
            "0.136047, 0.159865, 0.193434, 0.240481, 0.310815, 0.422055, 0.612417", \
            "0.280379, 0.308752, 0.356058, 0.42755, 0.533297, 0.691678, 0.933204" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.00608952, 0.0103066, 0.0176754, 0.0313776, 0.0577691, 0.110564, 0.216173", \
            "0.00989748, 0.0130812, 0.0189233, 0.0315136, 0.058449, 0.111354, 0.216481", \
            "0.0176756, 0.0233724, 0.0310193, 0.0422651, 0.0629909, 0.112117, 0.216969", \
            "0.0330841, 0.0417636, 0.0529442, 0.0689614, 0.0928255, 0.132854, 0.223169", \
            "0.0726477, 0.0881049, 0.108416, 0.134668, 0.171502, 0.22753, 0.316227", \
            "0.152378, 0.177947, 0.210916, 0.255472, 0.316899, 0.403818, 0.530161", \
            "0.319301, 0.357939, 0.410628, 0.483013, 0.583672, 0.725671, 0.923755" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.136451, 0.146832, 0.154257, 0.1584, 0.16043, 0.161582, 0.162195", \
            "0.132736, 0.134195, 0.137171, 0.142444, 0.148089, 0.153712, 0.157676", \
            "0.151375, 0.149622, 0.147497, 0.146235, 0.147442, 0.150232, 0.154349", \
            "0.203384, 0.198776, 0.193008, 0.185169, 0.175211, 0.167759, 0.162974", \
            "0.387046, 0.378435, 0.366597, 0.34998, 0.326916, 0.296474, 0.261681", \
            "0.854733, 0.842794, 0.825078, 0.797764, 0.756781, 0.698284, 0.621441", \
            "1.98446, 1.96919, 1.94587, 1.90885, 1.84989, 1.75668, 1.62019" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0589036, -0.0496746, -0.0443662, -0.0421856, -0.0411625, -0.0406103, -0.0403244", \
            "-0.057554, -0.0555558, -0.0526365, -0.0491283, -0.0458458, -0.0433826, -0.0418271", \
            "-0.0408813, -0.0423141, -0.0433806, -0.043623, -0.0429757, -0.0419602, -0.0411428", \
            "0.0103638, 0.00554106, -0.000583, -0.00791623, -0.0155339, -0.0224886, -0.0281715", \
            "0.194034, 0.18552, 0.173154, 0.155153, 0.130434, 0.0995011, 0.0662075", \
            "0.662046, 0.650462, 0.632894, 0.605386, 0.562836, 0.499406, 0.415163", \
            "1.79228, 1.77795, 1.7556, 1.71934, 1.66018, 1.56409, 1.41789" \
          );
        }
      }
    }
  }
  cell (HVBUF_X2) {
    area : 18.3456;
    cell_leakage_power : 1.38763;
    leakage_power () {
      when : "A";
      value : 1.30915;
    }
    leakage_power () {
      when : "!A";
      value : 1.46611;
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
      capacitance : 0.00551221;
      rise_capacitance : 0.00551269;
      fall_capacitance : 0.00551172;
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
            "0.077586, 0.0922116, 0.11415, 0.152368, 0.223816, 0.364778, 0.645171", \
            "0.0832089, 0.0978209, 0.119755, 0.157914, 0.229465, 0.37041, 0.650795", \
            "0.0958022, 0.110267, 0.131913, 0.169775, 0.241195, 0.382263, 0.662751", \
            "0.116641, 0.131743, 0.153494, 0.190932, 0.261689, 0.402498, 0.683056", \
            "0.133484, 0.150755, 0.174276, 0.212109, 0.28206, 0.422128, 0.702375", \
            "0.099419, 0.120036, 0.147357, 0.188679, 0.260265, 0.401588, 0.68289", \
            "-0.082562, -0.0573369, -0.0245777, 0.0236228, 0.101326, 0.246678, 0.536678" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0973305, 0.111244, 0.129584, 0.15656, 0.200408, 0.281617, 0.441199", \
            "0.102048, 0.115836, 0.134179, 0.161216, 0.205186, 0.286419, 0.446013", \
            "0.118423, 0.132126, 0.150351, 0.177317, 0.221292, 0.302552, 0.462175", \
            "0.161561, 0.175583, 0.193818, 0.220812, 0.264742, 0.345917, 0.505438", \
            "0.269532, 0.285655, 0.306343, 0.336332, 0.382562, 0.464847, 0.624402", \
            "0.480238, 0.499654, 0.524517, 0.559515, 0.612441, 0.699216, 0.86017", \
            "0.898884, 0.922633, 0.953043, 0.996426, 1.06037, 1.16084, 1.33416" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0214106, 0.0361158, 0.0620695, 0.112401, 0.211374, 0.410359, 0.808469", \
            "0.0214856, 0.0362605, 0.0623257, 0.112807, 0.211774, 0.410554, 0.808559", \
            "0.0215652, 0.0362926, 0.0623669, 0.11295, 0.212015, 0.410724, 0.808631", \
            "0.0248782, 0.0394546, 0.0645827, 0.113855, 0.212266, 0.410767, 0.808607", \
            "0.0327558, 0.0483659, 0.0725214, 0.119138, 0.214633, 0.412157, 0.809357", \
            "0.0466634, 0.0633894, 0.0892918, 0.134023, 0.226263, 0.421377, 0.815656", \
            "0.070134, 0.0885453, 0.116028, 0.162757, 0.252201, 0.445323, 0.845291" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0226161, 0.0328792, 0.0476278, 0.0725619, 0.120742, 0.221915, 0.430979", \
            "0.0227731, 0.0331493, 0.0480653, 0.0730516, 0.121245, 0.222314, 0.431191", \
            "0.0228, 0.0332279, 0.0481732, 0.0730787, 0.121275, 0.222482, 0.431328", \
            "0.0258195, 0.0359869, 0.0503706, 0.0745584, 0.122061, 0.222783, 0.431268", \
            "0.035599, 0.0472164, 0.0623689, 0.0858021, 0.130465, 0.226997, 0.432729", \
            "0.0529179, 0.0668755, 0.084156, 0.109718, 0.151965, 0.242038, 0.439815", \
            "0.0813206, 0.0995505, 0.121041, 0.149616, 0.195812, 0.28359, 0.476159" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0625326, 0.062683, 0.0641269, 0.0666579, 0.0692823, 0.0712437, 0.0724207", \
            "0.0606462, 0.0606652, 0.0618615, 0.0641708, 0.0670987, 0.0691947, 0.070432", \
            "0.0622124, 0.0619202, 0.062541, 0.06425, 0.066799, 0.0692046, 0.0707588", \
            "0.075699, 0.0739705, 0.072863, 0.0726784, 0.0739804, 0.0759887, 0.0776881", \
            "0.12962, 0.125224, 0.12166, 0.118585, 0.116508, 0.115852, 0.116451", \
            "0.270721, 0.261853, 0.254843, 0.247542, 0.240914, 0.235252, 0.231447", \
            "0.603261, 0.590244, 0.576563, 0.564097, 0.551128, 0.537551, 0.5251" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.139442, 0.137001, 0.135863, 0.135612, 0.135548, 0.135439, 0.135298", \
            "0.134999, 0.132444, 0.131291, 0.131043, 0.130964, 0.130893, 0.130801", \
            "0.135338, 0.132592, 0.131199, 0.130817, 0.130779, 0.13082, 0.13081", \
            "0.148677, 0.144912, 0.14228, 0.140762, 0.140002, 0.13969, 0.139521", \
            "0.20424, 0.198166, 0.19248, 0.187855, 0.184372, 0.182046, 0.180695", \
            "0.345228, 0.33681, 0.327171, 0.317437, 0.308839, 0.30166, 0.296517", \
            "0.676404, 0.665912, 0.652324, 0.635678, 0.618303, 0.602174, 0.588759" \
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
    cell_leakage_power : 13.9466;
    leakage_power () {
      when : "A";
      value : 18.5423;
    }
    leakage_power () {
      when : "!A";
      value : 9.35088;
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
      capacitance : 0.00590661;
      rise_capacitance : 0.00590387;
      fall_capacitance : 0.00590935;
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
            "0.318177, 0.35456, 0.399454, 0.469383, 0.604715, 0.881057, 1.43852", \
            "0.358266, 0.394343, 0.438932, 0.5089, 0.64439, 0.920795, 1.47829", \
            "0.401213, 0.437274, 0.481868, 0.551863, 0.687421, 0.963773, 1.52137", \
            "0.49663, 0.53255, 0.577107, 0.647122, 0.78254, 1.05904, 1.61664", \
            "0.701107, 0.736902, 0.781404, 0.851394, 0.98674, 1.26298, 1.82035", \
            "1.12062, 1.15569, 1.19958, 1.26927, 1.40414, 1.67953, 2.23613", \
            "1.9291, 1.9641, 2.00797, 2.07706, 2.2105, 2.48376, 3.03829" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.480535, 0.51356, 0.55533, 0.616007, 0.712629, 0.889216, 1.23595", \
            "0.504307, 0.537119, 0.578759, 0.639518, 0.736184, 0.912833, 1.25958", \
            "0.535467, 0.568114, 0.609809, 0.670564, 0.76722, 0.943849, 1.29061", \
            "0.59868, 0.631459, 0.673116, 0.733769, 0.830401, 1.00703, 1.35381", \
            "0.703219, 0.735964, 0.777621, 0.838283, 0.934905, 1.11155, 1.45831", \
            "0.854844, 0.88755, 0.929421, 0.990193, 1.08689, 1.26365, 1.61042", \
            "1.07457, 1.10739, 1.1491, 1.20986, 1.30658, 1.48337, 1.83042" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.061545, 0.0892834, 0.131643, 0.220469, 0.412756, 0.810125, 1.60629", \
            "0.0615846, 0.0893546, 0.131818, 0.220763, 0.413037, 0.810283, 1.60636", \
            "0.0612908, 0.0894858, 0.131634, 0.220708, 0.41302, 0.810263, 1.60636", \
            "0.0608958, 0.088841, 0.131406, 0.220606, 0.412974, 0.810279, 1.60636", \
            "0.0600367, 0.08835, 0.130806, 0.220283, 0.412913, 0.810232, 1.60636", \
            "0.0566535, 0.0852147, 0.128666, 0.219457, 0.412933, 0.810256, 1.60635", \
            "0.058038, 0.0868423, 0.130374, 0.220526, 0.413073, 0.810212, 1.60637" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.050499, 0.0751324, 0.107492, 0.160731, 0.262704, 0.479522, 0.933249", \
            "0.050507, 0.0753881, 0.108331, 0.161357, 0.263191, 0.479928, 0.933361", \
            "0.0506987, 0.0755146, 0.108315, 0.16133, 0.263257, 0.479847, 0.93338", \
            "0.0508092, 0.0754677, 0.108163, 0.161462, 0.263197, 0.479854, 0.933365", \
            "0.0504916, 0.0753172, 0.108162, 0.161407, 0.263363, 0.479917, 0.933364", \
            "0.0507399, 0.0758273, 0.108497, 0.161366, 0.263678, 0.480012, 0.933417", \
            "0.0510904, 0.0757942, 0.108932, 0.161483, 0.263589, 0.480354, 0.93391" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.14974, 0.14373, 0.138751, 0.133968, 0.129805, 0.126811, 0.125047", \
            "0.149357, 0.14321, 0.137966, 0.133084, 0.12918, 0.126306, 0.124613", \
            "0.149998, 0.143887, 0.138684, 0.133845, 0.129997, 0.12712, 0.12551", \
            "0.155071, 0.149002, 0.143853, 0.139062, 0.135161, 0.132325, 0.130735", \
            "0.170861, 0.164938, 0.159944, 0.155173, 0.151131, 0.14807, 0.146305", \
            "0.2081, 0.202723, 0.197986, 0.193139, 0.188528, 0.184504, 0.181887", \
            "0.281779, 0.276047, 0.27079, 0.265092, 0.259091, 0.253062, 0.248392" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.161807, 0.156605, 0.152586, 0.149873, 0.147942, 0.146436, 0.145305", \
            "0.157274, 0.152012, 0.148016, 0.145249, 0.143259, 0.141756, 0.140648", \
            "0.155759, 0.15048, 0.146463, 0.143684, 0.141677, 0.140174, 0.139076", \
            "0.155975, 0.150703, 0.146693, 0.143878, 0.141854, 0.140354, 0.139261", \
            "0.159108, 0.153833, 0.149799, 0.146971, 0.144928, 0.143419, 0.142337", \
            "0.165117, 0.159796, 0.155687, 0.152785, 0.150711, 0.149179, 0.148099", \
            "0.174983, 0.169645, 0.165511, 0.16257, 0.160442, 0.158902, 0.157829" \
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
    cell_leakage_power : 64.9558;
    leakage_power () {
      when : "A";
      value : 94.3103;
    }
    leakage_power () {
      when : "!A";
      value : 35.6014;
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
      capacitance : 0.00341691;
      rise_capacitance : 0.003399;
      fall_capacitance : 0.00343481;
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
            "1.36436, 1.39632, 1.44293, 1.52085, 1.66586, 1.95292, 2.51921", \
            "1.40464, 1.43656, 1.4831, 1.56111, 1.70614, 1.99321, 2.55946", \
            "1.44927, 1.4812, 1.52774, 1.60573, 1.75077, 2.03782, 2.60411", \
            "1.54167, 1.57361, 1.62015, 1.69815, 1.84318, 2.13026, 2.69649", \
            "1.72802, 1.75994, 1.80649, 1.88447, 2.02953, 2.31658, 2.88284", \
            "2.09163, 2.12358, 2.17012, 2.2481, 2.39315, 2.68021, 3.24647", \
            "2.75621, 2.78814, 2.83469, 2.91271, 3.05776, 3.34477, 3.91103" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "2.83714, 2.90013, 2.98569, 3.11005, 3.29728, 3.59146, 4.06372", \
            "2.8724, 2.9353, 3.02088, 3.14528, 3.33259, 3.62685, 4.09913", \
            "2.90985, 2.97279, 3.05837, 3.18279, 3.37002, 3.66432, 4.1366", \
            "2.98918, 3.05214, 3.13773, 3.26218, 3.44943, 3.74369, 4.21598", \
            "3.15405, 3.21701, 3.30256, 3.42699, 3.61428, 3.90854, 4.38083", \
            "3.48608, 3.54902, 3.63456, 3.759, 3.94626, 4.24051, 4.71279", \
            "4.12166, 4.18459, 4.27013, 4.39455, 4.58181, 4.87609, 5.34836" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0629988, 0.0937852, 0.144862, 0.242593, 0.438996, 0.835908, 1.62619", \
            "0.0628253, 0.0939459, 0.144951, 0.243034, 0.439221, 0.836062, 1.62625", \
            "0.0628294, 0.0939368, 0.144967, 0.243037, 0.439225, 0.836062, 1.62625", \
            "0.0628245, 0.0939445, 0.144951, 0.243034, 0.439226, 0.836062, 1.62625", \
            "0.0628242, 0.0939445, 0.144968, 0.243034, 0.439213, 0.836062, 1.62625", \
            "0.0628304, 0.0939273, 0.14497, 0.243037, 0.439325, 0.83607, 1.62625", \
            "0.0628381, 0.0939182, 0.144975, 0.243026, 0.439321, 0.836078, 1.62626" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.262122, 0.313231, 0.379045, 0.470721, 0.608751, 0.842319, 1.26708", \
            "0.262806, 0.314186, 0.379711, 0.471314, 0.609242, 0.842651, 1.26736", \
            "0.262796, 0.314199, 0.379795, 0.47126, 0.609236, 0.84265, 1.26736", \
            "0.262918, 0.314186, 0.379708, 0.47127, 0.609238, 0.84265, 1.26735", \
            "0.262834, 0.314197, 0.379684, 0.471269, 0.60924, 0.842652, 1.26736", \
            "0.262802, 0.3142, 0.379647, 0.471292, 0.609241, 0.842729, 1.26732", \
            "0.262799, 0.314157, 0.37969, 0.471315, 0.609233, 0.84263, 1.26732" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.874612, 0.871219, 0.868398, 0.865888, 0.863931, 0.863314, 0.864679", \
            "0.874695, 0.871352, 0.868326, 0.865786, 0.863973, 0.863391, 0.864757", \
            "0.875424, 0.872081, 0.869057, 0.866512, 0.864699, 0.864118, 0.865483", \
            "0.877173, 0.873829, 0.870803, 0.86826, 0.866446, 0.865867, 0.86723", \
            "0.880749, 0.877402, 0.874381, 0.871836, 0.870022, 0.869443, 0.87081", \
            "0.887051, 0.883704, 0.880681, 0.878137, 0.876328, 0.87575, 0.877114", \
            "0.897708, 0.894358, 0.891334, 0.888796, 0.88699, 0.886407, 0.887784" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.959911, 0.948383, 0.932485, 0.910589, 0.88262, 0.851373, 0.82196", \
            "0.959606, 0.948077, 0.932172, 0.910265, 0.882304, 0.851058, 0.821643", \
            "0.959645, 0.948116, 0.932219, 0.910311, 0.882334, 0.851097, 0.821682", \
            "0.95994, 0.948411, 0.932507, 0.91061, 0.882643, 0.851394, 0.821978", \
            "0.96079, 0.949261, 0.933349, 0.911443, 0.883489, 0.852243, 0.822831", \
            "0.962675, 0.951148, 0.935247, 0.913339, 0.885373, 0.854119, 0.82471", \
            "0.965582, 0.954052, 0.938154, 0.916257, 0.888285, 0.857038, 0.827627" \
          );
        }
      }
    }
  }
}
