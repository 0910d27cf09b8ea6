// Held register with toggle handshake

module cdc_bus #(
  parameter int              Width      = 8,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [Width-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [Width-1:0] dst_data
);
  logic [Width-1:0] held;
  logic             request, request_dst;
  logic             acknowledge, acknowledge_src;

  // capture a new word whenever the last one is acknowledged
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held    <= ResetValue;
      request <= 1'b0;
    end else if (request == acknowledge_src) begin
      held    <= src_data;
      request <= ~request;
    end

  sync_bits request_sync (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_dst)
  );

  // take the held word on every toggle
  // The word has been still for two destination edges when it is taken, and
  // either side may be reset alone: a word lost that way is replaced by the next.
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      dst_data    <= ResetValue;
      acknowledge <= 1'b0;
    end else if (request_dst != acknowledge) begin
      dst_data    <= held;
      acknowledge <= request_dst;
    end

  sync_bits acknowledge_sync (
    .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_src)
  );
endmodule
