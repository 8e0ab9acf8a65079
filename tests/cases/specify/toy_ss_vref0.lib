/* same cells as toy_tt_vref0.lib, slower, written with other spacing and continuations */
library(toy_ss_vref0){
  time_unit:"1ns";
  lu_table_template(delay_2x2){
    variable_1:input_net_transition;
    variable_2:total_output_net_capacitance;
    index_1("0.02,0.4");
    index_2("0.001,0.03");
  }
  lu_table_template(constraint_2x2){
    variable_1:related_pin_transition;
    variable_2:constrained_pin_transition;
    index_1("0.02, 0.4");
    index_2("0.02, 0.4");
  }
  cell(toy_and){
    pin(A){direction:input;}
    pin(B){direction:input;}
    pin(Y){
      direction:output;
      function:"(A&B)";
      timing(){
        related_pin:"A";
        timing_sense:positive_unate;
        timing_type:combinational;
        cell_rise(delay_2x2){values("0.20, 0.35", "0.27, 0.50");}
        cell_fall(delay_2x2){
          values ( "0.11, \
0.18", "0.14,   0.25" ) ;
        }
      }
      timing(){
        related_pin:"B";
        timing_sense:positive_unate;
        timing_type:combinational;
        cell_rise(delay_2x2){values("0.12, 0.20", "0.18, 0.30");}
        cell_fall(delay_2x2){values("0.04, 0.06", "0.07, 0.09");}
      }
    }
  }
  cell(toy_reg){
    ff(IQ,IQN){next_state:"D";clocked_on:"CK";}
    pin(CK){direction:input;clock:true;}
    pin(D){
      direction:input;
      timing(){
        related_pin:"CK";
        timing_type:setup_rising;
        rise_constraint(constraint_2x2){values("0.09, 0.10", "0.12, 0.13");}
        fall_constraint(constraint_2x2){values("0.07, 0.08", "0.11, 0.12");}
      }
      timing(){
        related_pin:"CK";
        timing_type:hold_rising;
        rise_constraint(constraint_2x2){values("-0.02, 0.0", "0.01, 0.02");}
        fall_constraint(constraint_2x2){values("-0.04, -0.02", "-0.01, 0.0");}
      }
    }
    pin(Q){
      direction:output;
      function:"IQ";
      timing(){
        related_pin:"CK";
        timing_type:rising_edge;
        cell_rise(delay_2x2){values("0.30, 0.36", "0.41, 0.50");}
        cell_fall(delay_2x2){values("0.26, 0.31", "0.35, 0.44");}
      }
    }
    pin(QN){
      direction:output;
      function:"IQN";
      timing(){
        related_pin:"CK";
        timing_type:rising_edge;
        cell_rise(delay_2x2){values("0.33, 0.40", "0.44, 0.55");}
        cell_fall(delay_2x2){values("0.28, 0.34", "0.38, 0.47");}
      }
    }
  }
}
