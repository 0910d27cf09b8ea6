// Reference monitor

module ref_monitor #(
  parameter int Width        = 12,
  parameter int IdleTimeout  = 32,
  // limits on the logic clock in MHz times 16, with a 3% guard each side
  parameter int LowLimitQ4   = 1164,
  parameter int HighLimitQ4  = 1648
) (
  input  logic             pclk,
  input  logic             rst_n,
  input  logic             div_run,
  input  logic [Width-1:0] gray,
  input  logic [11:0]      pclk_freq,
  input  logic             restart,
  output logic             present,
  output logic             lost,
  output logic             verdict_valid,
  output logic             below,
  output logic             above,
  output logic [Width-1:0] window_count
);
  logic [Width-1:0] gray_pclk, count, count_prev, count_start;
  logic [5:0]       idle, idle_next;
  logic             seen, seen_next, changed;
  logic [8:0]       window_length, window_timer;
  logic             window_end, judge;
  logic [3:0]         step;
  logic [11:0]        multiplier;
  logic [20:0]        count_term, low_term, high_term;
  logic signed [22:0] low_sum, high_sum;

  sync_bits #(.Width(Width)) gray_sync (
    .clk(pclk), .rst_n(rst_n), .d(gray), .q(gray_pclk)
  );

  // convert the count back to binary
  function automatic logic [Width-1:0] to_binary(logic [Width-1:0] code);
    logic [Width-1:0] value;
    for (int i = 0; i < Width; i++) value[i] = ^(code >> i);
    return value;
  endfunction

  assign count = to_binary(gray_pclk);

  assign changed = count != count_prev;

  // count APB cycles since the last edge of the logic clock
  always_comb begin
    seen_next = seen;
    idle_next = idle;
    if (!div_run) begin
      seen_next = 1'b0;
      idle_next = '0;
    end else if (changed) begin
      seen_next = 1'b1;
      idle_next = '0;
    end else if (idle != 6'(IdleTimeout)) begin
      idle_next = idle + 1'b1;
    end
  end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      count_prev <= '0;
      idle       <= '0;
      seen       <= 1'b0;
      present    <= 1'b0;
      lost       <= 1'b0;
    end else begin
      count_prev <= count;
      idle       <= idle_next;
      seen       <= seen_next;
      present    <= seen_next && idle_next != 6'(IdleTimeout);
      lost       <= div_run && idle_next == 6'(IdleTimeout);
    end

  // time a 2 us window from the APB clock in sixteenths of a MHz
  assign window_length = (pclk_freq[11:3] == '0) ? 9'd1 : pclk_freq[11:3];
  assign window_end    = window_timer == window_length - 1'b1;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      window_timer <= '0;
      count_start  <= '0;
      window_count <= '0;
      judge        <= 1'b0;
    end else begin
      judge <= 1'b0;
      if (restart || window_end) begin
        window_timer <= '0;
        count_start  <= count;
      end else begin
        window_timer <= window_timer + 1'b1;
      end
      if (window_end && !restart) begin
        window_count <= (count - count_start > Width'(511)) ? Width'(511) : count - count_start;
        judge        <= 1'b1;
      end
    end

  // compare count times APB frequency with the window times each limit
  // The sums take one frequency bit an APB cycle, which saves two multipliers,
  // and step 12 holds the result. A compare starts only once the last one has
  // ended, because a window shorter than the compare would otherwise restart
  // it at every window and no verdict would ever come.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      step       <= 4'd13;
      multiplier <= '0;
      count_term <= '0;
      low_term   <= '0;
      high_term  <= '0;
      low_sum    <= '0;
      high_sum   <= '0;
    end else if (restart) begin
      step <= 4'd13;
    end else if (judge && step == 4'd13) begin
      step       <= 4'd0;
      multiplier <= pclk_freq;
      count_term <= 21'(window_count);
      low_term   <= '0;
      high_term  <= '0;
      low_sum    <= '0;
      high_sum   <= '0;
    end else if (step < 4'd12) begin
      step       <= step + 1'b1;
      multiplier <= multiplier >> 1;
      count_term <= count_term << 1;
      low_term   <= (step == 4'd2) ? 21'(LowLimitQ4) : low_term << 1;
      high_term  <= (step == 4'd2) ? 21'(HighLimitQ4) : high_term << 1;
      if (multiplier[0]) begin
        low_sum  <= low_sum + $signed({2'b0, count_term}) - $signed({2'b0, low_term});
        high_sum <= high_sum + $signed({2'b0, count_term}) - $signed({2'b0, high_term});
      end
    end else if (step == 4'd12) begin
      step <= 4'd13;
    end

  // keep the first verdict after each restart
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      verdict_valid <= 1'b0;
      below         <= 1'b0;
      above         <= 1'b0;
    end else if (restart) begin
      verdict_valid <= 1'b0;
      below         <= 1'b0;
      above         <= 1'b0;
    end else if (step == 4'd12 && !verdict_valid) begin
      verdict_valid <= 1'b1;
      below         <= low_sum < 0;
      above         <= high_sum > 0;
    end
endmodule
