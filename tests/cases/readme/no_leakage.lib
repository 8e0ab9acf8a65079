library (readme_no_leakage) {
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (ftl_hs_carry) {
    leakage_power () {
      value : 1.2e+08;
      when : "A&B&CI&!CLK";
    }
  }
  cell (ftl_hs_sum_even) {
    leakage_power () {
      value : 9e+07;
      when : "!A&!B&!CI&!MAJN&!CLK";
    }
  }
  cell (ftl_hs_sum_odd) {
    cell_leakage_power : 7.8e+07;
  }
}
