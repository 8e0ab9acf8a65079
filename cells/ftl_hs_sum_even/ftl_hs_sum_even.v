// CON is the carry slice's output of the same bit, !MAJ(A, B, CI). Reset holds the sum
// gate at Vref, so S reads 1 through its one output inverter at Vref = 0.
module ftl_hs_sum_even (A, B, CI, CON, S, CLK, NCLK);
  input A, B, CI, CON, CLK, NCLK;
  output S;

  wire reset = CLK & ~NCLK;
  wire evaluate = ~CLK & NCLK;

  assign S = reset ? 1'b1 : evaluate ? (A & B & CI) | (CON & (A | B | CI)) : 1'bx;
endmodule
