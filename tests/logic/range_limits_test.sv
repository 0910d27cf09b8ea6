// Range limits against the range rule

`timescale 1ns / 1ps

module range_limits_test;
  localparam int LowLimitQ4  = 1164;
  localparam int HighLimitQ4 = 1648;

  logic        clk, rst_n;
  logic [11:0] pclk_freq;
  logic        valid;
  logic [10:0] low_count, high_count;
  int          values, errors;

  range_limits #(.LowLimitQ4(LowLimitQ4), .HighLimitQ4(HighLimitQ4)) dut (.*);

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // a count is below range when count * FREQ < LowLimitQ4 * window, above when it is
  // more than HighLimitQ4 * window, so each limit must sit exactly at that edge
  task automatic judge(int freq);
    longint window, low, high;
    window = (freq / 8 == 0) ? 1 : freq / 8;
    low = low_count;
    high = high_count;
    if (freq == 0) begin
      if (low != 0 || high != 2047) errors++;
    end else begin
      if (low * freq < LowLimitQ4 * window) errors++;
      if (low > 0 && (low - 1) * freq >= LowLimitQ4 * window) errors++;
      if (high * freq > HighLimitQ4 * window) errors++;
      if ((high + 1) * freq <= HighLimitQ4 * window) errors++;
    end
    values++;
  endtask

  initial begin
    values = 0;
    errors = 0;
    rst_n = 1'b0;
    pclk_freq = 12'd800;
    #22 rst_n = 1'b1;

    // step through every FREQ, each from the one before as a register write does
    $display("range_limits_test: every FREQ from 0 to 4095");
    for (int freq = 0; freq < 4096; freq++) begin
      @(negedge clk) pclk_freq = 12'(freq);
      @(negedge clk);
      if (valid) errors++;
      while (!valid) @(negedge clk);
      judge(freq);
      if (freq % 1024 == 1023) $display("range_limits_test: %0d values, %0d errors", values, errors);
    end

    $display("range_limit_values = %0d", values);
    $display("range_limit_errors = %0d", errors);
    $finish;
  end
endmodule
