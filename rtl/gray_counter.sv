// Gray-coded cycle counter

module gray_counter #(
  parameter int Width = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [Width-1:0] gray
);
  logic [Width-1:0] count, count_next;

  assign count_next = count + 1'b1;

  // register the code itself so that one bit moves an edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
endmodule
