`timescale 1ns/1ps
// The carry slice at Vref = VDD/2: CLK and NCLK are complementary, and reset holds CON at
// Vref, which is no logic value there and reads as x.
module ftl_hs_carry (A, B, CI, CON, CLK, NCLK, VREF);
  input A, B, CI, CLK, NCLK;
  output CON;
  // The model does not read VREF, which carries the reset level of the FTL nodes. It is a port because
  // the layout has one, and a block wired to the layout's pins must elaborate with this model.
  inout VREF;

  wire evaluate = ~CLK & NCLK;

  assign CON = evaluate ? ~((A & B) | (A & CI) | (B & CI)) : 1'bx;

  // specify from Liberty
  // written by python3 -m isofeed.views.specify from lib/isofeed_tt_vrefhalf.lib, lib/isofeed_ss_vrefhalf.lib
  specify
    (A => CON) = (0.103:0.103:0.183, 0.073:0.073:0.119);
    (B => CON) = (0.104:0.104:0.185, 0.072:0.072:0.118);
    (CI => CON) = (0.05:0.05:0.126, 0.062:0.062:0.1);
  endspecify
  // end specify
endmodule
