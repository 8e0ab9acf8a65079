`timescale 1ns/1ps
// CLK and NCLK are complementary; reset holds CON at Vref, which reads as 0 at Vref = 0.
module ftl_hs_carry (A, B, CI, CON, CLK, NCLK, VREF);
  input A, B, CI, CLK, NCLK;
  output CON;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign CON = reset ? 1'b0 : evaluate ? ~((A & B) | (A & CI) | (B & CI)) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vref0.lib, lib/isofeed_ss_vref0.lib
  specify
    (A => CON) = (0:0:0.011, 0.071:0.071:0.116);
    (B => CON) = (0:0:0.012, 0.071:0.071:0.116);
    (CI => CON) = (0:0:0, 0.062:0.062:0.101);
    (CLK => CON) = (0.085:0.085:0.13, 0.026:0.026:0.036);
  endspecify
  // end specify
endmodule
