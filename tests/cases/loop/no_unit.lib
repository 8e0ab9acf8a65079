library (no_unit) {
  cell (sg13g2_dfrbp_1) {
    pin (D) {
      direction : input;
      capacitance : 0.00146328;
    }
  }
}
