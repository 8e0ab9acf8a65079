library (toy_tt_vref0) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.03");
  }
  cell (toy_and) {
    area : 4.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ( \
          "0.0012, 0.0013", \
          "0.0014, 0" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.0021, 0.0022", \
          "0.0023, 0.0024" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ( \
          "0.0011, 0.0012", \
          "0.0013, 0.0014" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
          "0.0019, -1e-06", \
          "0.0021, 0.0022" \
          );
        }
      }
    }
  }
}
