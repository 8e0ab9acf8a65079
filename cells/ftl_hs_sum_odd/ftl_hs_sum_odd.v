// The odd bit works on inverted operands: CIN is the inverted carry from the even bit
// and CO = MAJ(A, B, !CIN) the carry slice's output of this bit. Reset holds the sum
// gate at Vref, so S reads 0 through its two output inverters at Vref = 0.
module ftl_hs_sum_odd (A, B, CIN, CO, S, CLK, NCLK);
  input A, B, CIN, CO, CLK, NCLK;
  output S;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b0 : evaluate ? ~((~A & ~B & CIN) | (CO & (~A | ~B | CIN))) : 1'bx;
endmodule
