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
    (A => S) = (0.198:0.198:0.316, 0.148:0.148:0.287);
    (B => S) = (0.195:0.195:0.31, 0.15:0.15:0.296);
    (CI => S) = (0.191:0.191:0.304, 0.188:0.188:0.349);
    (MAJN => S) = (0.121:0.121:0.195, 0.148:0.148:0.281);
  endspecify
  // end specify
endmodule
