library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  /* Tables carry their own indices, not the templates'. Rise is below fall in delay and energy. */
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
    cell_leakage_power : 63.0032;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.02, 0.06", \
            "0.04, 0.08" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.03, 0.07", \
            "0.05, 0.09" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.001, 0.003", \
            "0.002, 0.004" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.025");
          values ( \
            "0.002, 0.004", \
            "0.003, 0.005" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_footprint : "tiehi";
    cell_leakage_power : 58.0661;
    pin (L_HI) {
      direction : "output";
      driver_type : open_drain;
      function : "1";
    }
  }
  cell (sg13g2_fill_1) {
    area : 1.8144;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    is_filler_cell : true;
  }
}
