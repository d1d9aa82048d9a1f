library (relevo_case) {
  time_unit : "1ns";
  voltage_unit : "1mV";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
}
