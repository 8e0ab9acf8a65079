`timescale 1ns/1ps
// The odd sum slice at Vref = VDD/2: CIN is the inverted carry from the even bit and
// CO = MAJ(A, B, !CIN); reset holds the sum gate at Vref, which is no logic value there, so S reads x.
module ftl_hs_sum_odd (A, B, CIN, CO, S, CLK, NCLK);
  input A, B, CIN, CO, CLK, NCLK;
  output S;

  wire evaluate = ~CLK & NCLK;

  assign S = evaluate ? ~((~A & ~B & CIN) | (CO & (~A | ~B | CIN))) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vrefhalf.lib, lib/isofeed_ss_vrefhalf.lib
  specify
    (A => S) = (0.301, 0.606);
    (B => S) = (0.299, 0.601);
    (CIN => S) = (0.26, 0.492);
    (CO => S) = (0.211, 0.267);
  endspecify
  // end specify
endmodule
