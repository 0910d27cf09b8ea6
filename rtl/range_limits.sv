// Range limits of the window count

module range_limits #(
  // limits on the logic clock in MHz times 16
  parameter int LowLimitQ4  = 1164,
  parameter int HighLimitQ4 = 1648
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] pclk_freq,
  output logic        valid,
  output logic [10:0] low_count,
  output logic [10:0] high_count
);
  localparam int Steps = 11;

  logic [11:0] freq;
  logic [3:0]  step;
  logic [8:0]  window_length;
  logic [19:0] low_product, high_product;
  logic [11:0] low_rest, high_rest;
  logic [12:0] low_shifted, high_shifted;
  logic [10:0] low_bits, high_bits, low_quotient, high_quotient;

  // A count is in range when count * FREQ >= LowLimitQ4 * window and
  // count * FREQ <= HighLimitQ4 * window. Dividing once per FREQ leaves a
  // plain compare at the end of each window.
  assign window_length = (pclk_freq[11:3] == '0) ? 9'd1 : pclk_freq[11:3];
  assign low_product   = 20'(LowLimitQ4) * 20'(window_length);
  assign high_product  = 20'(HighLimitQ4) * 20'(window_length);

  assign low_shifted  = {low_rest, low_bits[10]};
  assign high_shifted = {high_rest, high_bits[10]};

  // divide both products by FREQ, one quotient bit a cycle
  // Both quotients stay under 2048, so the division starts at bit 10 with the
  // upper bits of the product already in the remainder.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      freq          <= '0;
      step          <= '0;
      low_rest      <= '0;
      high_rest     <= '0;
      low_bits      <= '0;
      high_bits     <= '0;
      low_quotient  <= '0;
      high_quotient <= '0;
    end else if (freq != pclk_freq) begin
      freq          <= pclk_freq;
      step          <= '0;
      low_rest      <= 12'(low_product[19:11]);
      high_rest     <= 12'(high_product[19:11]);
      low_bits      <= low_product[10:0];
      high_bits     <= high_product[10:0];
      low_quotient  <= '0;
      high_quotient <= '0;
    end else if (step != 4'(Steps)) begin
      step      <= step + 1'b1;
      low_bits  <= low_bits << 1;
      high_bits <= high_bits << 1;
      if (low_shifted >= {1'b0, freq}) begin
        low_rest     <= 12'(low_shifted - {1'b0, freq});
        low_quotient <= {low_quotient[9:0], 1'b1};
      end else begin
        low_rest     <= low_shifted[11:0];
        low_quotient <= {low_quotient[9:0], 1'b0};
      end
      if (high_shifted >= {1'b0, freq}) begin
        high_rest     <= 12'(high_shifted - {1'b0, freq});
        high_quotient <= {high_quotient[9:0], 1'b1};
      end else begin
        high_rest     <= high_shifted[11:0];
        high_quotient <= {high_quotient[9:0], 1'b0};
      end
    end

  // round the low limit up, and judge nothing out of range with FREQ at 0
  assign valid      = step == 4'(Steps) && freq == pclk_freq;
  assign low_count  = (freq == '0) ? '0 : low_quotient + 11'(low_rest != '0);
  assign high_count = (freq == '0) ? '1 : high_quotient;
endmodule
