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
    (AN => S) = (0.188:0.188:0.357, 0.261:0.261:0.415);
    (BN => S) = (0.189:0.189:0.361, 0.256:0.256:0.407);
    (CIN => S) = (0.228:0.228:0.418, 0.251:0.251:0.4);
    (CLK => S) = (0.246:0.246:0.441, 0.073:0.073:0.114);
    (MAJN => S) = (0.188:0.188:0.35, 0.171:0.171:0.276);
  endspecify
  // end specify
endmodule
