library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  /* the project's axes */
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.001, 0.008, 0.03");
  }
  lu_table_template (swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.008, 0.03");
    index_2 ("0.02, 0.1, 0.4");
  }
  lu_table_template (coarse) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.03");
  }
  cell (rise_slow) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.222, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.111, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
      }
    }
  }
  cell (fall_slow) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_3x3) {
          values ("0.211, 0.212, 0.213", "0.221, 0.244, 0.223", "0.231, 0.232, 0.233");
        }
        cell_rise (delay_3x3) {
          values ("0.311, 0.312, 0.313", "0.321, 0.133, 0.323", "0.331, 0.332, 0.333");
        }
      }
    }
  }
  /* the kit's style: each table carries its own indexes */
  cell (own_index) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (coarse) {
          index_1 ("0.02, 0.05, 0.1, 0.4");
          index_2 ("0.008, 0.03");
          values ("0.101, 0.102", "0.201, 0.202", "0.305, 0.302", "0.401, 0.402");
        }
        cell_fall (coarse) {
          index_1 ("0.02, 0.05, 0.1, 0.4");
          index_2 ("0.008, 0.03");
          values ("0.501, 0.502", "0.601, 0.602", "0.405, 0.702", "0.801, 0.802");
        }
      }
    }
  }
  cell (no_slew_point) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (coarse) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (coarse) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
  cell (no_load_point) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (coarse) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
        }
        cell_fall (coarse) {
          index_1 ("0.02, 0.1, 0.4");
          values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
        }
      }
    }
  }
  cell (swapped_axes) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (swapped) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        cell_fall (swapped) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (short_row) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5", "0.7, 0.8, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (rise_only) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (two_arcs) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.9, 0.6", "0.7, 0.8, 0.9");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.9, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
}
