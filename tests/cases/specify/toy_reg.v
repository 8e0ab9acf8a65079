`timescale 1ns/10ps
`celldefine
module toy_reg (CK, D, Q, QN);
  input CK, D;
  output Q, QN;

  reg state;

  always @(posedge CK)
    state <= D;

  buf (Q, state);
  not (QN, state);
endmodule
`endcelldefine
