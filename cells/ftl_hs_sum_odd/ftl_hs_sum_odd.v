`timescale 1ns/1ps
// The odd bit works on inverted operands AN and BN. CIN is the inverted carry from the even
// bit and MAJN = !MAJ(AN, BN, CIN) the carry slice's output of this bit. Reset holds the sum
// gate at Vref, so S reads 0 through its two output inverters at Vref = 0.
module ftl_hs_sum_odd (AN, BN, CIN, MAJN, S, CLK, NCLK, VREF);
  input AN, BN, CIN, MAJN, CLK, NCLK;
  output S;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b0 : evaluate ? ~((AN & BN & CIN) | (MAJN & (AN | BN | CIN))) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (AN => S) = (0.19:0.19:0.34, 0.23:0.23:0.382);
    (BN => S) = (0.192:0.192:0.346, 0.226:0.226:0.376);
    (CIN => S) = (0.23:0.23:0.399, 0.222:0.222:0.369);
    (CLK => S) = (0.244:0.244:0.417, 0.077:0.077:0.119);
    (MAJN => S) = (0.19:0.19:0.333, 0.153:0.153:0.253);
  endspecify
  // end specify
endmodule
