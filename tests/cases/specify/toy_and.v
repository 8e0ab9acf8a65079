`timescale 1ns/10ps
module toy_and (A, B, Y);
  input A, B;
  output Y;

  and (Y, A, B);
endmodule
