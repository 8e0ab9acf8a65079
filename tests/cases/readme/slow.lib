library (readme_slow) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  nom_voltage : 1.08;
  cell (ftl_hs_carry) {
    leakage_power () {
      value : 97200;
      when : "A&B&CI&!CLK";
    }
  }
  cell (ftl_hs_sum_even) {
    leakage_power () {
      value : 54000;
      when : "!A&!B&!CI&!MAJN&!CLK";
    }
    leakage_power () {
      value : 43200;
      when : "!A&!B&CI&MAJN&!CLK";
    }
  }
  cell (ftl_hs_sum_odd) {
    leakage_power () {
      value : 43200;
      when : "!AN&!BN&!CIN&MAJN&!CLK";
    }
    leakage_power () {
      value : 54000;
      when : "!AN&!BN&CIN&MAJN&!CLK";
    }
  }
}
