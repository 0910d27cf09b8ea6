// Reference monitor

module ref_monitor #(
  parameter int Width       = 12,
  parameter int IdleTimeout = 32,
  // limits on the logic clock in MHz times 16, with a 3% guard each side
  parameter int LowLimitQ4  = 1164,
  parameter int HighLimitQ4 = 1648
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
  logic [Width-1:0] gray_pclk, count, count_prev, count_start, window_total, window_cycles;
  logic [5:0]       idle, idle_next;
  logic             seen, seen_next, present_next, changed;
  logic [8:0]       window_length, window_timer;
  logic             window_start, window_end;
  logic             limits_valid;
  logic [10:0]      low_count, high_count;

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

  assign present_next = seen_next && idle_next != 6'(IdleTimeout);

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
      present    <= present_next;
      lost       <= div_run && idle_next == 6'(IdleTimeout);
    end

  // restart the window on a request and on the edge where the reference appears
  // The verdict is cleared on that same edge, before the logic clock domain
  // leaves its reset, so a verdict from before the reference was lost is never seen.
  assign window_start = restart || (present_next && !present);

  // time a 2 us window from the APB clock in sixteenths of a MHz
  assign window_length = (pclk_freq[11:3] == '0) ? 9'd1 : pclk_freq[11:3];
  assign window_end    = window_timer == window_length - 1'b1;
  assign window_total  = count - count_start;
  assign window_cycles = (window_total > Width'(511)) ? Width'(511) : window_total;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      window_timer <= '0;
      count_start  <= '0;
      window_count <= '0;
    end else begin
      if (window_start || window_end) begin
        window_timer <= '0;
        count_start  <= count;
      end else begin
        window_timer <= window_timer + 1'b1;
      end
      if (window_end && !window_start) window_count <= window_cycles;
    end

  range_limits #(.LowLimitQ4(LowLimitQ4), .HighLimitQ4(HighLimitQ4)) limits (
    .clk(pclk), .rst_n(rst_n), .pclk_freq(pclk_freq),
    .valid(limits_valid), .low_count(low_count), .high_count(high_count)
  );

  // keep the first verdict after each restart
  // A window that ends while the limits are still being divided after a
  // PCLK_FREQ write is skipped, and the next one is judged.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      verdict_valid <= 1'b0;
      below         <= 1'b0;
      above         <= 1'b0;
    end else if (window_start) begin
      verdict_valid <= 1'b0;
      below         <= 1'b0;
      above         <= 1'b0;
    end else if (window_end && limits_valid && !verdict_valid) begin
      verdict_valid <= 1'b1;
      below         <= window_cycles < Width'(low_count);
      above         <= window_cycles > Width'(high_count);
    end
endmodule
