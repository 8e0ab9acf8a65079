`timescale 1ns/10ps
`celldefine
module mirror_adder (A, B, CI, S, CO);
  input A, B, CI;
  output S, CO;

  wire both_ab, both_ac, both_bc;

  // sum
  xor (S, A, B, CI);

  // carry
  and (both_ab, A, B);
  and (both_ac, A, CI);
  and (both_bc, B, CI);
  or (CO, both_ab, both_ac, both_bc);
endmodule
`endcelldefine
