// CLK and NCLK are complementary; reset holds CON at Vref, which reads as 0 at Vref = 0.
module ftl_hs_carry (A, B, CI, CON, CLK, NCLK);
  input A, B, CI, CLK, NCLK;
  output CON;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign CON = reset ? 1'b0 : evaluate ? ~((A & B) | (A & CI) | (B & CI)) : 1'bx;
endmodule
