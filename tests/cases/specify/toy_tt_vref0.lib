library (toy_tt_vref0) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.03");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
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
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.10, 0.20", \
          "0.15, 0.30" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.01, 0.05", \
          "0.02, 0.06" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.08, 0.12", \
          "0.09, 0.16" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.25, 0.31", \
          "0.28, 0.40" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.05, 0.06", \
          "0.06, 0.07" \
          );
        }
      }
    }
  }
  cell (toy_reg) {
    area : 12.0;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CK";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.06, 0.07", "0.08, 0.09");
        }
        fall_constraint (constraint_2x2) {
          values ("0.04, 0.05", "0.07, 0.08");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.03, -0.01", "0.0, 0.01");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.05, -0.03", "-0.02, -0.01");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.20, 0.25", "0.28, 0.35");
        }
        cell_fall (delay_2x2) {
          values ("0.18, 0.22", "0.24, 0.30");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.22, 0.27", "0.30, 0.37");
        }
        cell_fall (delay_2x2) {
          values ("0.19, 0.24", "0.26, 0.33");
        }
      }
    }
  }
}
