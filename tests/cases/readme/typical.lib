library (readme_typical) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (ftl_hs_carry) {
    cell_leakage_power : 5.75e+07;
    leakage_power () {
      value : 30;
      when : "!A&!B&!CI&CLK";
    }
    leakage_power () {
      value : 1.2e+08;
      when : "A&B&CI&!CLK";
    }
    leakage_power () {
      value : 1.1e+08;
      when : "A&B&!CI&!CLK";
    }
  }
  cell (ftl_hs_sum_even) {
    cell_leakage_power : 7.5e+07;
    leakage_power () {
      value : 9e+07;
      when : "!A&!B&!CI&!MAJN&!CLK";
    }
    leakage_power () {
      value : 6e+07;
      when : "!A&!B&CI&MAJN&!CLK";
    }
  }
  cell (ftl_hs_sum_odd) {
    cell_leakage_power : 7.8e+07;
    leakage_power () {
      value : 6e+07;
      when : "!AN&!BN&!CIN&MAJN&!CLK";
    }
    leakage_power () {
      value : 9.6e+07;
      when : "!AN&!BN&CIN&MAJN&!CLK";
    }
  }
  cell (mirror_adder) {
    cell_leakage_power : 3e+08;
    leakage_power () {
      value : 3e+08;
      when : "!A&!B&!CI";
    }
  }
}
