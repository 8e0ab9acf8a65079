`timescale 1ns/10ps
`celldefine
module ms_reg2 (CK, D0, D1, Q0, Q1, QN0, QN1);
  input CK, D0, D1;
  output Q0, Q1, QN0, QN1;

  // The cell has no reset, so each bit is x until the first rising edge of CK.
  reg bit0, bit1;

  always @(posedge CK) begin
    bit0 <= D0;
    bit1 <= D1;
  end

  // outputs
  buf (Q0, bit0);
  not (QN0, bit0);
  buf (Q1, bit1);
  not (QN1, bit1);
endmodule
`endcelldefine
