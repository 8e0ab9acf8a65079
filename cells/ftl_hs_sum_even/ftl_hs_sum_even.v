`timescale 1ns/1ps
// CON is the carry slice's output of the same bit, !MAJ(A, B, CI). Reset holds the sum
// gate at Vref, so S reads 1 through its one output inverter at Vref = 0.
module ftl_hs_sum_even (A, B, CI, CON, S, CLK, NCLK);
  input A, B, CI, CON, CLK, NCLK;
  output S;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b1 : evaluate ? (A & B & CI) | (CON & (A | B | CI)) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (A => S) = (0.568, 0.3);
    (B => S) = (0.555, 0.302);
    (CI => S) = (0.428, 0.219);
    (CLK => S) = (0.094, 0.262);
    (CON => S) = (0.204, 0.173);
  endspecify
  // end specify
endmodule
