library (garbled_d_pin) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      capacitance : 0.0014O328;
    }
  }
}
