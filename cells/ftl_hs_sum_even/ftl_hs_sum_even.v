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

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (A => S) = (0.201:0.201:0.32, 0.148:0.148:0.288);
    (B => S) = (0.196:0.196:0.312, 0.147:0.147:0.29);
    (CI => S) = (0.191:0.191:0.304, 0.188:0.188:0.349);
    (CLK => S) = (0.042:0.042:0.063, 0.206:0.206:0.371);
    (MAJN => S) = (0.122:0.122:0.197, 0.148:0.148:0.281);
  endspecify
  // end specify
endmodule
