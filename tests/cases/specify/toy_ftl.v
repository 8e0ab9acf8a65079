`timescale 1ns/1ps
module toy_ftl (A, Y, CLK, NCLK);
  input A, CLK, NCLK;
  output Y;

  assign Y = CLK & ~NCLK ? 1'b0 : ~CLK & NCLK ? ~A : 1'bx;
endmodule
