module isofeed_block (clk, vref, a, b, ci, sum, carry, check);
  input clk, vref, ci;
  input [1:0] a, b;
  output [1:0] sum;
  output carry, check;

  wire [1:0] qa, qb, qna, qnb, s, qs, qns;
  wire clk_ftl, nclk_ftl, clk_late, con0, co1, mirror_s, mirror_co, agree;

  // operand registers
  ms_reg2 operands_a (.CK(clk), .D0(a[0]), .D1(a[1]), .Q0(qa[0]), .Q1(qa[1]), .QN0(qna[0]), .QN1(qna[1]));
  ms_reg2 operands_b (.CK(clk), .D0(b[0]), .D1(b[1]), .Q0(qb[0]), .Q1(qb[1]), .QN0(qnb[0]), .QN1(qnb[1]));

  // FTL clocks from the block clock
  sg13g2_buf_2 clock_delay (.A(clk), .X(clk_late));
  sg13g2_buf_4 clock_drive (.A(clk_late), .X(clk_ftl));
  sg13g2_inv_4 clock_invert (.A(clk_late), .Y(nclk_ftl));

  // bit 0 works on true operands, bit 1 on inverted ones
  ftl_hs_carry carry0 (.A(qa[0]), .B(qb[0]), .CI(ci), .CON(con0), .CLK(clk_ftl), .NCLK(nclk_ftl), .VREF(vref));
  ftl_hs_sum_even sum0 (.A(qa[0]), .B(qb[0]), .CI(ci), .MAJN(con0), .S(s[0]), .CLK(clk_ftl), .NCLK(nclk_ftl), .VREF(vref));
  ftl_hs_carry carry1 (.A(qna[1]), .B(qnb[1]), .CI(con0), .CON(co1), .CLK(clk_ftl), .NCLK(nclk_ftl), .VREF(vref));
  ftl_hs_sum_odd sum1 (.AN(qna[1]), .BN(qnb[1]), .CIN(con0), .MAJN(co1), .S(s[1]), .CLK(clk_ftl), .NCLK(nclk_ftl), .VREF(vref));

  // result register
  ms_reg2 result (.CK(clk), .D0(s[0]), .D1(s[1]), .Q0(qs[0]), .Q1(qs[1]), .QN0(qns[0]), .QN1(qns[1]));

  // static reference beside the FTL bit 0
  mirror_adder reference (.A(qa[0]), .B(qb[0]), .CI(ci), .S(mirror_s), .CO(mirror_co));
  sg13g2_xnor2_1 compare (.A(mirror_s), .B(qs[0]), .Y(agree));
  sg13g2_and2_1 combine (.A(agree), .B(mirror_co), .X(check));

  assign sum = qs;
  sg13g2_buf_1 carry_out (.A(co1), .X(carry));
endmodule
