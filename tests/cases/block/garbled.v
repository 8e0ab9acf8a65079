module isofeed_block (clk, vref, a, b;
  input clk
  ms_reg2 operands_a (.CK(clk), .D0(a[0]
endmodule
