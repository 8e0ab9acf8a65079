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
    (A => CON) = (0.103:0.103:0.183, 0.075:0.075:0.121);
    (B => CON) = (0.104:0.104:0.185, 0.075:0.075:0.122);
    (CI => CON) = (0.05:0.05:0.126, 0.063:0.063:0.103);
    (CLK => CON) = (0.16:0.16:0.261, 0.023:0.023:0.032);
  endspecify
  // end specify
endmodule
