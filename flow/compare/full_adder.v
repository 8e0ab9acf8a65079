module full_adder (input A, B, CI, output S, CO);
  assign S = A ^ B ^ CI;
  assign CO = A & B | CI & (A ^ B);
endmodule
