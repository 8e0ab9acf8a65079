`timescale 1ns/10ps
`celldefine
module mirror_adder (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;

  wire both_ab, both_ac, both_bc;

  // sum
  xor (S, A, B, CI);

  // carry
  and (both_ab, A, B);
  and (both_ac, A, CI);
  and (both_bc, B, CI);
  or (CO, both_ab, both_ac, both_bc);

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (A => S) = (0.38, 0.34);
    (B => S) = (0.36, 0.33);
    (CI => S) = (0.36, 0.33);
    (A => CO) = (0.22, 0.27);
    (B => CO) = (0.2, 0.25);
    (CI => CO) = (0.2, 0.23);
  endspecify
  // end specify
endmodule
`endcelldefine
