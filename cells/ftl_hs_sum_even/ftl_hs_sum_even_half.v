`timescale 1ns/1ps
// The even sum slice at Vref = VDD/2: CON is the carry slice's output of the same bit,
// !MAJ(A, B, CI), and reset holds the sum gate at Vref, which is no logic value there, so S reads x.
module ftl_hs_sum_even (A, B, CI, CON, S, CLK, NCLK);
  input A, B, CI, CON, CLK, NCLK;
  output S;

  wire evaluate = ~CLK & NCLK;

  assign S = evaluate ? (A & B & CI) | (CON & (A | B | CI)) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vrefhalf.lib, lib/isofeed_ss_vrefhalf.lib
  specify
    (A => S) = (0.563, 0.3);
    (B => S) = (0.553, 0.308);
    (CI => S) = (0.428, 0.219);
    (CON => S) = (0.204, 0.173);
  endspecify
  // end specify
endmodule
