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
endmodule
