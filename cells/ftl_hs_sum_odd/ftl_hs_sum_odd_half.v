`timescale 1ns/1ps
// The odd sum slice at Vref = VDD/2: AN and BN are the inverted operands, CIN is the inverted
// carry from the even bit and MAJN = !MAJ(AN, BN, CIN); reset holds the sum gate at Vref, which
// is no logic value there, so S reads x.
module ftl_hs_sum_odd (AN, BN, CIN, MAJN, S, CLK, NCLK, VREF);
  input AN, BN, CIN, MAJN, CLK, NCLK;
  output S;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire evaluate = ~CLK & NCLK;

  assign S = evaluate ? ~((AN & BN & CIN) | (MAJN & (AN | BN | CIN))) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vrefhalf.lib, lib/isofeed_ss_vrefhalf.lib
  specify
    (AN => S) = (0.188:0.188:0.357, 0.258:0.258:0.411);
    (BN => S) = (0.194:0.194:0.367, 0.254:0.254:0.405);
    (CIN => S) = (0.228:0.228:0.418, 0.251:0.251:0.4);
    (MAJN => S) = (0.188:0.188:0.35, 0.169:0.169:0.273);
  endspecify
  // end specify
endmodule
