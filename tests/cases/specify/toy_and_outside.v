`timescale 1ns/10ps
module toy_and (A, B, Y);
  input A, B;
  output Y;

  and (Y, A, B);

  specify
    (A => Y) = (0.5, 0.5);
  endspecify
endmodule
