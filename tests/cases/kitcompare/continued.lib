library (kit_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  /* A "quote" in a comment */
  cell (sg13g2_lgcp_1) {
    area : 12.0;
    cell_leakage_power : 300;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.44x;
  }
}
