library (toy_ftl_vref0) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (toy_ftl) {
    area : 6.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (NCLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (VREF) {
      direction : inout;
    }
    pin (Y) {
      direction : output;
      function : "(!CLK&!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) {
          values ("0.12");
        }
        cell_fall (scalar) {
          values ("0.09");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        cell_fall (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
