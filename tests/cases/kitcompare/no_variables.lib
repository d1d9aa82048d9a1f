library (relevo_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    index_1 ("0.02, 0.06, 0.14");
    index_2 ("0.002, 0.008, 0.016");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.14");
    index_2 ("0.002, 0.008, 0.016");
  }
  /* Tables take their indices from the templates. Rise is above fall in delay and energy. */
  cell (HVINV_X1) {
    area : 7.8624;
    cell_leakage_power : 0.465;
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
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.1, 0.4", \
            "0.07, 0.2, 0.7" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.005, 0.01, 0.015", \
            "0.02, 0.05, 0.2", \
            "0.035, 0.1, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.03, 0.04, 0.08", \
            "0.05, 0.06, 0.1" \
          );
        }
        fall_power (power_3x3) {
          values ( \
            "0.005, 0.01, 0.015", \
            "0.015, 0.02, 0.04", \
            "0.025, 0.03, 0.05" \
          );
        }
      }
    }
  }
  cell (HVTIEHI) {
    area : 5.2416;
    cell_leakage_power : 0.2;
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
      function : "1";
    }
  }
  cell (HVFILL1) {
    area : 2.6208;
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
  cell (NO_TIMING) {
    area : 7.8624;
    cell_leakage_power : 0.465;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NO_CELL_FALL) {
    area : 7.8624;
    cell_leakage_power : 0.465;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.1, 0.4", "0.07, 0.2, 0.7");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.01, 0.02, 0.03", "0.03, 0.04, 0.08", "0.05, 0.06, 0.1");
        }
        fall_power (power_3x3) {
          values ("0.005, 0.01, 0.015", "0.015, 0.02, 0.04", "0.025, 0.03, 0.05");
        }
      }
    }
  }
  cell (NO_LEAKAGE) {
    area : 2.6208;
  }
  cell (BUS_ONLY) {
    area : 2.6208;
    cell_leakage_power : 0;
    bus (D) {
      bus_type : data_2;
      direction : input;
    }
  }
  cell (TIE_WITH_TIMING) {
    area : 5.2416;
    cell_leakage_power : 0.2;
    pin (L_HI) {
      direction : output;
      function : "1";
      timing () {
        related_pin : "L_HI";
        cell_rise (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.1, 0.4", "0.07, 0.2, 0.7");
        }
      }
    }
  }
}
