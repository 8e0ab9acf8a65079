library (toy_tt_vref0) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.03");
  }
  cell (toy_and) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A"
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.20", "0.15, 0.30");
        }
        cell_fall (delay_2x2) {
          values ("0.08, 0.12", "0.09, 0.16");
        }
      }
    }
  }
}
