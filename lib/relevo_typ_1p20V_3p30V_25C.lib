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
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.027581, 0.0525924, 0.0925415, 0.165634, 0.305686, 0.58552, 1.14505", \
            "0.0333467, 0.0575398, 0.098659, 0.172721, 0.3135, 0.593804, 1.15359", \
            "0.0490164, 0.0748158, 0.114441, 0.187963, 0.328759, 0.609277, 1.16927", \
            "0.0773643, 0.112277, 0.158682, 0.230422, 0.369241, 0.648621, 1.20808", \
            "0.153947, 0.206712, 0.273313, 0.370387, 0.519587, 0.792389, 1.34596", \
            "0.316372, 0.396655, 0.495486, 0.632723, 0.837978, 1.16884, 1.71773", \
            "0.668171, 0.786695, 0.933277, 1.13477, 1.42649, 1.8733, 2.58486" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0174312, 0.0313038, 0.0539214, 0.0954797, 0.17521, 0.334574, 0.653253", \
            "0.0230313, 0.0369024, 0.059917, 0.101755, 0.181642, 0.341059, 0.659784", \
            "0.025614, 0.0467351, 0.0723714, 0.114079, 0.193827, 0.353196, 0.67185", \
            "0.0220851, 0.0529017, 0.0913804, 0.144022, 0.224595, 0.383267, 0.701417", \
            "-0.00954176, 0.0398273, 0.100877, 0.184919, 0.30642, 0.48941, 0.804744", \
            "-0.114814, -0.0405408, 0.0517789, 0.179417, 0.363911, 0.640199, 1.05494", \
            "-0.400496, -0.293397, -0.1583, 0.0297996, 0.302593, 0.712154, 1.3226" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0226238, 0.0543722, 0.11008, 0.213573, 0.412617, 0.810713, 1.60691", \
            "0.0226865, 0.0550219, 0.110807, 0.213982, 0.412829, 0.810824, 1.60695", \
            "0.0334707, 0.0584844, 0.111057, 0.214223, 0.412997, 0.810843, 1.60701", \
            "0.0485234, 0.0808088, 0.125621, 0.218175, 0.41291, 0.81091, 1.60697", \
            "0.0894575, 0.133413, 0.19094, 0.28214, 0.447727, 0.815099, 1.60697", \
            "0.166614, 0.231716, 0.311399, 0.426395, 0.61637, 0.945497, 1.64949", \
            "0.317602, 0.413723, 0.53398, 0.697702, 0.937917, 1.3367, 2.01761" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0116341, 0.0284238, 0.0579592, 0.112865, 0.21847, 0.429691, 0.852139", \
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
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0410952, 0.0435953, 0.0442703, 0.0445804, 0.0447323, 0.0448075, 0.044846", \
            "0.0376351, 0.0393392, 0.0410859, 0.042577, 0.0435772, 0.0441758, 0.0445057", \
            "0.0412826, 0.0405698, 0.0408645, 0.0416465, 0.0427012, 0.0435519, 0.0441089", \
            "0.0533924, 0.0506713, 0.0477766, 0.0458921, 0.0448089, 0.0444185, 0.0444049", \
            "0.0980511, 0.0922328, 0.0856851, 0.0778423, 0.0692756, 0.0609851, 0.0544418", \
            "0.213906, 0.204821, 0.193142, 0.178043, 0.15901, 0.135401, 0.109866", \
            "0.495276, 0.483115, 0.466394, 0.442293, 0.408428, 0.363091, 0.305883" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.00992013, -0.00852659, -0.00817364, -0.0080261, -0.00795614, -0.00791658, -0.00789614", \
            "-0.0117432, -0.0103943, -0.0093837, -0.00873617, -0.00834162, -0.00811595, -0.00799548", \
            "-0.00863828, -0.00889447, -0.00870554, -0.00841589, -0.00818801, -0.00804088, -0.00795745", \
            "0.0030707, 0.000357921, -0.00187069, -0.00364114, -0.00501272, -0.00606352, -0.00680766", \
            "0.0477645, 0.0416346, 0.0345474, 0.0265965, 0.0184332, 0.010727, 0.00426908", \
            "0.163781, 0.154696, 0.142609, 0.126245, 0.105415, 0.0813787, 0.0572917", \
            "0.445439, 0.43364, 0.416899, 0.392049, 0.35576, 0.305621, 0.245026" \
          );
        }
      }
    }
  }
  cell (HVINV_X4) {
    area : 23.5872;
    cell_leakage_power : 1.84459;
    leakage_power () {
      when : "A";
      value : 2.14529;
    }
    leakage_power () {
      when : "!A";
      value : 1.5439;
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
      capacitance : 0.0195208;
      rise_capacitance : 0.0195219;
      fall_capacitance : 0.0195196;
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
            "0.0173329, 0.0255169, 0.0371679, 0.0564446, 0.0919761, 0.162235, 0.302278", \
            "0.0256458, 0.0315779, 0.0421292, 0.0615534, 0.098144, 0.169372, 0.310135", \
            "0.0375847, 0.046625, 0.0596021, 0.0786379, 0.11398, 0.184662, 0.325411", \
            "0.0617976, 0.0741955, 0.0914512, 0.117353, 0.158245, 0.227216, 0.365959", \
            "0.129649, 0.149215, 0.17591, 0.214409, 0.272791, 0.366532, 0.516449", \
            "0.279324, 0.308996, 0.349459, 0.408143, 0.494874, 0.627466, 0.833769", \
            "0.613918, 0.657067, 0.716845, 0.803729, 0.932334, 1.1272, 1.42073" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0114454, 0.0161335, 0.0226345, 0.0334164, 0.0535382, 0.0934795, 0.173201", \
            "0.0165432, 0.021603, 0.0282267, 0.0390834, 0.0595578, 0.0997838, 0.179622", \
            "0.0156971, 0.0234759, 0.0341707, 0.0495394, 0.0720207, 0.112046, 0.191826", \
            "0.00774008, 0.0190766, 0.0346531, 0.0571261, 0.0908594, 0.141831, 0.222653", \
            "-0.0319224, -0.0139506, 0.0105342, 0.0466291, 0.100197, 0.181612, 0.303788", \
            "-0.148728, -0.121842, -0.0846178, -0.0301952, 0.0509, 0.17443, 0.360168", \
            "-0.448614, -0.410635, -0.357208, -0.278119, -0.159357, 0.0225262, 0.297101" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0122399, 0.0201807, 0.0340945, 0.0599624, 0.109719, 0.209243, 0.408292", \
            "0.014154, 0.0206359, 0.0342776, 0.0607911, 0.110223, 0.209634, 0.408472", \
            "0.022715, 0.0310473, 0.0416025, 0.0637266, 0.110491, 0.209793, 0.408691", \
            "0.0354265, 0.0458388, 0.0612522, 0.085831, 0.125778, 0.214109, 0.408623", \
            "0.0691777, 0.0849384, 0.107071, 0.139159, 0.190914, 0.278915, 0.443899", \
            "0.136073, 0.159788, 0.19381, 0.240859, 0.310889, 0.422021, 0.612428", \
            "0.280296, 0.308748, 0.35589, 0.427655, 0.533235, 0.691713, 0.933157" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.00606709, 0.0103067, 0.0176759, 0.0313752, 0.0577641, 0.110564, 0.216174", \
            "0.00989813, 0.0130812, 0.0189265, 0.0315139, 0.0582323, 0.11138, 0.216509", \
            "0.0176655, 0.0233926, 0.0310163, 0.042266, 0.0630341, 0.111986, 0.216702", \
            "0.0330727, 0.0417615, 0.0529463, 0.0689762, 0.0928241, 0.132828, 0.22317", \
            "0.0728616, 0.0883364, 0.108053, 0.134562, 0.171836, 0.227597, 0.315958", \
            "0.152067, 0.177727, 0.211267, 0.255767, 0.316906, 0.403887, 0.530185", \
            "0.319172, 0.357965, 0.410456, 0.482883, 0.583584, 0.725605, 0.92371" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.136449, 0.146831, 0.154255, 0.158398, 0.160434, 0.161584, 0.162199", \
            "0.132737, 0.134196, 0.137178, 0.142529, 0.148088, 0.15371, 0.157674", \
            "0.151368, 0.149622, 0.147545, 0.146238, 0.147441, 0.150252, 0.154351", \
            "0.203378, 0.198733, 0.192979, 0.18517, 0.175202, 0.167759, 0.163014", \
            "0.387028, 0.378437, 0.366555, 0.350112, 0.326934, 0.296514, 0.261657", \
            "0.854732, 0.842788, 0.825089, 0.797728, 0.756782, 0.698284, 0.621441", \
            "1.98446, 1.96919, 1.94586, 1.90885, 1.84989, 1.75668, 1.62019" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "-0.0589054, -0.049675, -0.0443672, -0.0421863, -0.0411611, -0.040612, -0.0403238", \
            "-0.0575543, -0.0555574, -0.0526409, -0.0491304, -0.0458448, -0.0433843, -0.0418283", \
            "-0.0408794, -0.0423128, -0.0433795, -0.0436147, -0.0429944, -0.0419506, -0.0411239", \
            "0.0103668, 0.00554079, -0.000580433, -0.007908, -0.0155148, -0.0224876, -0.0281751", \
            "0.194028, 0.18552, 0.17315, 0.155169, 0.130426, 0.0994842, 0.0662077", \
            "0.662049, 0.650465, 0.632894, 0.605387, 0.562836, 0.499407, 0.415163", \
            "1.79228, 1.77795, 1.7556, 1.71934, 1.66018, 1.56409, 1.41789" \
          );
        }
      }
    }
  }
  cell (HVBUF_X2) {
    area : 18.3456;
    cell_leakage_power : 1.38767;
    leakage_power () {
      when : "A";
      value : 1.30907;
    }
    leakage_power () {
      when : "!A";
      value : 1.46627;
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
      capacitance : 0.00551197;
      rise_capacitance : 0.0055124;
      fall_capacitance : 0.00551155;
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
            "0.0775858, 0.0922099, 0.11415, 0.152368, 0.223816, 0.364778, 0.645171", \
            "0.0832071, 0.0978084, 0.119755, 0.157914, 0.229451, 0.370411, 0.650791", \
            "0.0958105, 0.110267, 0.131913, 0.169775, 0.24116, 0.382263, 0.66275", \
            "0.116645, 0.131737, 0.153502, 0.190937, 0.261695, 0.402531, 0.683052", \
            "0.133488, 0.15074, 0.174266, 0.212103, 0.282092, 0.422142, 0.702368", \
            "0.099421, 0.12004, 0.147357, 0.188692, 0.260251, 0.401582, 0.682899", \
            "-0.0825826, -0.0573371, -0.0245754, 0.0236671, 0.101318, 0.246679, 0.536686" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.097331, 0.111243, 0.129584, 0.156561, 0.200408, 0.281617, 0.441199", \
            "0.102045, 0.115838, 0.134183, 0.161214, 0.205184, 0.286417, 0.446011", \
            "0.118423, 0.132125, 0.150351, 0.177317, 0.221292, 0.302552, 0.462168", \
            "0.161537, 0.175583, 0.193821, 0.22081, 0.264742, 0.345917, 0.505438", \
            "0.269557, 0.285606, 0.306407, 0.336322, 0.382552, 0.464838, 0.624393", \
            "0.480272, 0.49975, 0.524519, 0.559501, 0.61246, 0.699207, 0.860174", \
            "0.898828, 0.922462, 0.953175, 0.996496, 1.06029, 1.16083, 1.33416" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0214099, 0.0360985, 0.0620696, 0.112401, 0.211374, 0.410359, 0.808469", \
            "0.0214764, 0.0362246, 0.0623257, 0.112805, 0.21177, 0.410535, 0.808561", \
            "0.0215728, 0.0362934, 0.0623669, 0.112941, 0.211859, 0.410724, 0.808629", \
            "0.0248976, 0.039434, 0.0645935, 0.1138, 0.212224, 0.410711, 0.808599", \
            "0.0327503, 0.0483787, 0.0725234, 0.119031, 0.214589, 0.412231, 0.809322", \
            "0.0467309, 0.0633722, 0.0892987, 0.13403, 0.226318, 0.421383, 0.815668", \
            "0.0701333, 0.0886246, 0.116608, 0.16308, 0.25212, 0.445323, 0.845254" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0226031, 0.0328894, 0.0476266, 0.0725616, 0.120742, 0.221916, 0.430979", \
            "0.0227727, 0.0331484, 0.0480565, 0.0730479, 0.121245, 0.222314, 0.431191", \
            "0.0228001, 0.0332238, 0.0481734, 0.0730788, 0.121275, 0.222499, 0.431315", \
            "0.0258011, 0.0359885, 0.0503707, 0.0746396, 0.122061, 0.222786, 0.431267", \
            "0.0356284, 0.0470937, 0.062263, 0.0858062, 0.130463, 0.227, 0.432745", \
            "0.0528805, 0.0671763, 0.0843631, 0.109505, 0.152055, 0.242034, 0.439832", \
            "0.0811304, 0.0993331, 0.120473, 0.150186, 0.196271, 0.283931, 0.476322" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0625321, 0.062683, 0.0641261, 0.0666575, 0.0692819, 0.0712432, 0.0724203", \
            "0.0606439, 0.060663, 0.0618609, 0.0641702, 0.0670986, 0.0691962, 0.070433", \
            "0.0622217, 0.0619205, 0.0625415, 0.0642525, 0.0667987, 0.0692052, 0.0707599", \
            "0.0757023, 0.0739629, 0.0728641, 0.07271, 0.0739888, 0.0759943, 0.0776905", \
            "0.129624, 0.125206, 0.121654, 0.118599, 0.116498, 0.115851, 0.116459", \
            "0.270722, 0.261852, 0.254845, 0.247625, 0.240913, 0.235189, 0.231455", \
            "0.603263, 0.590242, 0.576534, 0.564128, 0.551119, 0.537551, 0.525115" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.003, 0.03, 0.08, 0.2, 0.6, 1.6, 4");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.139442, 0.137002, 0.135863, 0.135611, 0.135549, 0.135439, 0.135299", \
            "0.134998, 0.132444, 0.131293, 0.131044, 0.130965, 0.130894, 0.130801", \
            "0.135337, 0.132591, 0.131198, 0.130817, 0.130778, 0.13082, 0.130809", \
            "0.148673, 0.144911, 0.14228, 0.140762, 0.140001, 0.139689, 0.13952", \
            "0.20424, 0.198166, 0.192474, 0.187856, 0.184369, 0.182044, 0.180692", \
            "0.345231, 0.336803, 0.327176, 0.317426, 0.308806, 0.301655, 0.296516", \
            "0.676405, 0.665915, 0.652324, 0.635674, 0.6183, 0.602176, 0.588759" \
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
    area : 70.7616;
    dont_use : true;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 1.2);
    output_voltage_range (3, 3.3);
    cell_leakage_power : 64.8212;
    leakage_power () {
      when : "A";
      value : 94.1841;
    }
    leakage_power () {
      when : "!A";
      value : 35.4582;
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
      capacitance : 0.00339899;
      rise_capacitance : 0.00338796;
      fall_capacitance : 0.00341002;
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
            "1.30975, 1.34067, 1.38701, 1.46521, 1.61074, 1.89826, 2.46574", \
            "1.35013, 1.38105, 1.42733, 1.50556, 1.65118, 1.93862, 2.5061", \
            "1.39479, 1.42574, 1.47201, 1.55025, 1.69587, 1.9833, 2.55076", \
            "1.48713, 1.51806, 1.56437, 1.64257, 1.78817, 2.07565, 2.64311", \
            "1.67321, 1.70414, 1.75046, 1.82865, 1.97429, 2.26174, 2.82921", \
            "2.03518, 2.06614, 2.11243, 2.19063, 2.33624, 2.62367, 3.19116", \
            "2.69429, 2.72524, 2.77151, 2.84975, 2.99535, 3.28276, 3.85024" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "3.21269, 3.26823, 3.34765, 3.46653, 3.64921, 3.94076, 4.41338", \
            "3.24777, 3.30325, 3.38267, 3.50156, 3.68426, 3.9758, 4.44846", \
            "3.2854, 3.34087, 3.42026, 3.53912, 3.72186, 4.01344, 4.48609", \
            "3.36493, 3.42038, 3.49983, 3.61872, 3.80142, 4.093, 4.56561", \
            "3.5301, 3.58559, 3.66504, 3.78389, 3.96658, 4.25817, 4.73083", \
            "3.86332, 3.91879, 3.9982, 4.11707, 4.29976, 4.59135, 5.064", \
            "4.49846, 4.55397, 4.63336, 4.75226, 4.93499, 5.22655, 5.69922" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.0728509, 0.102603, 0.153245, 0.250785, 0.446694, 0.843753, 1.6377", \
            "0.0727447, 0.10263, 0.153271, 0.251266, 0.446923, 0.843903, 1.63778", \
            "0.0727437, 0.102642, 0.153305, 0.251265, 0.446929, 0.843895, 1.63778", \
            "0.0727409, 0.102671, 0.153356, 0.251256, 0.44693, 0.843878, 1.63778", \
            "0.0727322, 0.102643, 0.153357, 0.25106, 0.446906, 0.843915, 1.63778", \
            "0.0727837, 0.102628, 0.153365, 0.251267, 0.446903, 0.84385, 1.63778", \
            "0.072512, 0.102654, 0.153328, 0.251262, 0.446916, 0.843917, 1.63776" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.355704, 0.395559, 0.453301, 0.538866, 0.672113, 0.901328, 1.32471", \
            "0.356548, 0.396316, 0.453834, 0.539466, 0.672492, 0.90169, 1.32494", \
            "0.356549, 0.396137, 0.453804, 0.539417, 0.672508, 0.901693, 1.32494", \
            "0.356547, 0.396205, 0.453885, 0.539453, 0.672497, 0.901695, 1.32494", \
            "0.356545, 0.396328, 0.45393, 0.539466, 0.672492, 0.901692, 1.32495", \
            "0.356522, 0.396282, 0.453794, 0.539437, 0.672492, 0.901691, 1.32494", \
            "0.356286, 0.396307, 0.45381, 0.539257, 0.67255, 0.901679, 1.32496" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.757752, 0.752689, 0.748633, 0.745399, 0.743853, 0.744894, 0.74755", \
            "0.757888, 0.752863, 0.74859, 0.745374, 0.743947, 0.744994, 0.74764", \
            "0.758627, 0.753612, 0.749333, 0.746121, 0.744692, 0.745738, 0.748377", \
            "0.760394, 0.755376, 0.751107, 0.747888, 0.746448, 0.747502, 0.750148", \
            "0.763968, 0.75895, 0.754684, 0.751457, 0.75004, 0.751085, 0.753729", \
            "0.770101, 0.765083, 0.760814, 0.757592, 0.756154, 0.757205, 0.759856", \
            "0.780569, 0.775557, 0.771273, 0.768068, 0.766637, 0.767682, 0.770331" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "1.13049, 1.11637, 1.09611, 1.06749, 1.03027, 0.9888, 0.952861", \
            "1.13016, 1.11605, 1.0958, 1.06718, 1.02997, 0.988485, 0.952547", \
            "1.13021, 1.1161, 1.09584, 1.06721, 1.03001, 0.988539, 0.952598", \
            "1.1305, 1.11637, 1.09613, 1.06752, 1.0303, 0.988836, 0.952881", \
            "1.13133, 1.11722, 1.09696, 1.06835, 1.03113, 0.989664, 0.953727", \
            "1.13321, 1.1191, 1.09884, 1.07022, 1.033, 0.991535, 0.955597", \
            "1.13578, 1.12165, 1.10139, 1.07276, 1.03556, 0.994095, 0.95816" \
          );
        }
      }
    }
  }
}
