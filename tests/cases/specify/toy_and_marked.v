`timescale 1ns/10ps
module toy_and (A, B, Y);
  input A, B;
  output Y;

  and (Y, A, B);

  // specify from Liberty
  // written by python3 -m isofeed.specify from lib/old.lib
  specify
    (A => Y) = (0.5, 0.5);
  endspecify
  // end specify
endmodule
