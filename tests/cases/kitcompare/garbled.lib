library (relevo_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.025");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.005, 0.025");
  }
  cell (HVINV_X1) {
    area : 7.8624;
    cell_leakage_power : 0.465;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.0.8");
        }
        cell_fall (delay_2x2) {
          values ("0.03, 0.07", "0.05, 0.09");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          values ("0.001, 0.003", "0.002, 0.004");
        }
        fall_power (power_2x2) {
          values ("0.002, 0.004", "0.003, 0.005");
        }
      }
    }
  }
}
