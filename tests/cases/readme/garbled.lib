library (readme_garbled) {
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (ftl_hs_carry) {
    leakage_power () {
      value : 1.2e+08
      when : "A&B&CI&!CLK";
    }
  }
}
