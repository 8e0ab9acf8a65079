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

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (posedge CK => (Q0 +: D0)) = (0.25:0.25:0.41, 0.21:0.21:0.33);
    (posedge CK => (Q1 +: D1)) = (0.25:0.25:0.41, 0.21:0.21:0.33);
    (posedge CK => (QN0 : D0)) = (0.24:0.24:0.38, 0.28:0.28:0.46);
    (posedge CK => (QN1 : D1)) = (0.24:0.24:0.38, 0.28:0.28:0.45);

    $setup(D0, posedge CK, -0.2);
    $hold(posedge CK, D0, -0.06);
    $setup(D1, posedge CK, -0.2);
    $hold(posedge CK, D1, -0.06);
  endspecify
  // end specify
endmodule
`endcelldefine
