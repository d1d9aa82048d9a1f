library (pg_not_port) {
  voltage_map (VDD, 3.3);
  voltage_map (VDDL, 1.2);
  voltage_map (VSS, 0);
  cell (TAP) {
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
  }
}
