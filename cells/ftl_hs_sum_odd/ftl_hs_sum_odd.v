`timescale 1ns/1ps
// The odd bit works on inverted operands: CIN is the inverted carry from the even bit
// and CO = MAJ(A, B, !CIN) the carry slice's output of this bit. Reset holds the sum
// gate at Vref, so S reads 0 through its two output inverters at Vref = 0.
module ftl_hs_sum_odd (A, B, CIN, CO, S, CLK, NCLK);
  input A, B, CIN, CO, CLK, NCLK;
  output S;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b0 : evaluate ? ~((~A & ~B & CIN) | (CO & (~A | ~B | CIN))) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (A => S) = (0.301, 0.611);
    (B => S) = (0.304, 0.603);
    (CIN => S) = (0.26, 0.492);
    (CLK => S) = (0.302, 0.149);
    (CO => S) = (0.211, 0.271);
  endspecify
  // end specify
endmodule
