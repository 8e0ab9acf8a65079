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
    (A => S) = (0.22:0.22:0.35, 0.2:0.2:0.32);
    (B => S) = (0.21:0.21:0.33, 0.19:0.19:0.31);
    (CI => S) = (0.21:0.21:0.33, 0.19:0.19:0.3);
    (A => CO) = (0.12:0.12:0.19, 0.15:0.15:0.24);
    (B => CO) = (0.11:0.11:0.17, 0.14:0.14:0.22);
    (CI => CO) = (0.1:0.1:0.17, 0.13:0.13:0.2);
  endspecify
  // end specify
endmodule
`endcelldefine
