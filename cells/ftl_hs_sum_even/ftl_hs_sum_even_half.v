`timescale 1ns/1ps
// The even sum slice at Vref = VDD/2: MAJN is the carry slice's output of the same bit,
// !MAJ(A, B, CI), and reset holds the sum gate at Vref, which is no logic value there, so S reads x.
module ftl_hs_sum_even (A, B, CI, MAJN, S, CLK, NCLK, VREF);
  input A, B, CI, MAJN, CLK, NCLK;
  output S;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire evaluate = ~CLK & NCLK;

  assign S = evaluate ? (A & B & CI) | (MAJN & (A | B | CI)) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vrefhalf.lib, lib/isofeed_ss_vrefhalf.lib
  specify
    (A => S) = (0.173:0.173:0.287, 0.151:0.151:0.272);
    (B => S) = (0.17:0.17:0.283, 0.157:0.157:0.283);
    (CI => S) = (0.167:0.167:0.278, 0.19:0.19:0.331);
    (MAJN => S) = (0.106:0.106:0.176, 0.151:0.151:0.266);
  endspecify
  // end specify
endmodule
