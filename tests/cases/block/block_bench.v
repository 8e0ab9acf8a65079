`timescale 1ns/1ps
module block_bench;
  localparam integer COUNT = 10;

  reg clk = 0, vref = 0, ci = 0;
  reg [1:0] a = 0, b = 0;
  wire [1:0] sum;
  wire carry, check;

  // operands as {a, b, ci}
  reg [4:0] vectors [0:COUNT - 1];
  initial begin
    vectors[0] = {2'd0, 2'd0, 1'b0};
    vectors[1] = {2'd1, 2'd1, 1'b0};
    vectors[2] = {2'd3, 2'd3, 1'b1};
    vectors[3] = {2'd2, 2'd1, 1'b1};
    vectors[4] = {2'd3, 2'd0, 1'b0};
    vectors[5] = {2'd1, 2'd2, 1'b1};
    vectors[6] = {2'd0, 2'd3, 1'b1};
    vectors[7] = {2'd2, 2'd2, 1'b0};
    vectors[8] = {2'd2, 2'd3, 1'b0};
    vectors[9] = {2'd1, 2'd0, 1'b1};
  end

  isofeed_block dut (.clk(clk), .vref(vref), .a(a), .b(b), .ci(ci), .sum(sum), .carry(carry), .check(check));

  always #5 clk = ~clk;

  integer step, checks = 0, failures = 0;
  reg [4:0] operands;
  reg [2:0] total, previous;
  reg carry0;

  task compare(input [8 * 5:1] name, input got, input want);
    begin
      checks = checks + 1;
      if (got !== want) begin
        failures = failures + 1;
        $display("step %0d: %0s is %b, not %b", step, name, got, want);
      end
    end
  endtask

  // The block registers a and b at a rising edge of clk but takes ci as it comes, so the bench
  // drives ci just after the edge that registers a and b. The slices evaluate while clk is low,
  // and the result register takes their sum at the next rising edge. The last vector is held for
  // one more cycle to bring out its sum.
  initial begin
    for (step = 0; step <= COUNT; step = step + 1) begin
      operands = vectors[step < COUNT ? step : COUNT - 1];
      {a, b} = operands[4:1];
      @(posedge clk);
      #2.5 ci = operands[0];
      @(negedge clk);
      #2.5 total = operands[4:3] + operands[2:1] + operands[0];
      carry0 = operands[3] & operands[1] | operands[0] & (operands[3] | operands[1]);

      // carry out while the slices evaluate
      compare("carry", carry, total[2]);

      // The check output compares the static sum of the operands in the registers with the
      // registered sum of the vector before them, and is low whenever bit 0 makes no carry.
      if (step > 0) begin
        compare("sum1", sum[1], previous[1]);
        compare("sum0", sum[0], previous[0]);
        compare("check", check, total[0] == previous[0] && carry0);
      end
      previous = total;
    end

    if (failures == 0)
      $display("block: PASS %0d checks", checks);
    else
      $display("block: FAIL %0d of %0d checks", failures, checks);
    $finish;
  end
endmodule
