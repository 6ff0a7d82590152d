library (headers_garbled) {
  comment : "a Liberty cut off inside the CLK energy table of ug_dfrbp_1";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 3;
  default_operating_conditions : slow_3p00V_125C;
  cell (ug_dfrbp_1) {
    cell_leakage_power : 0.359992;
    pin (CLK) {
      direction : input;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.091514, 0.0914787, 0.0950
