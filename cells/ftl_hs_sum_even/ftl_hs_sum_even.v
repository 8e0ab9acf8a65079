`timescale 1ns/1ps
// MAJN is the carry slice's output of the same bit, !MAJ(A, B, CI). Reset holds the sum
// gate at Vref, so S reads 1 through its one output inverter at Vref = 0.
module ftl_hs_sum_even (A, B, CI, MAJN, S, CLK, NCLK, VREF);
  input A, B, CI, MAJN, CLK, NCLK;
  output S;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b1 : evaluate ? (A & B & CI) | (MAJN & (A | B | CI)) : 1'bx;
endmodule
