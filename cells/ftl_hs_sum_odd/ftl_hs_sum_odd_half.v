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
endmodule
