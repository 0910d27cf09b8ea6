// Lock and false-lock detector

module lock_detect #(
  parameter int LossCount = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       tracking,
  input  logic [7:0] lock_count,
  input  logic [2:0] harm,
  input  logic       short_flag,
  input  logic       at_lo,
  input  logic       at_hi,
  output logic       locked,
  output logic       left_lock
);
  logic       clean;
  logic [7:0] clean_run, clean_next;
  logic [1:0] dirty_run;

  assign clean = harm == 3'b000 && !short_flag && !at_lo && !at_hi;

  // count clean cycles in a row
  always_comb
    if (!enable || !clean) clean_next = '0;
    else if (clean_run != 8'hff) clean_next = clean_run + 1'b1;
    else clean_next = clean_run;

  // register the flag, because it also crosses to the APB clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      clean_run <= '0;
      locked    <= 1'b0;
    end else begin
      clean_run <= clean_next;
      locked    <= clean_next != '0 && clean_next >= lock_count;
    end

  // flag a tracked line that stays out of lock
  // Two dirty cycles in a row are needed, so one metastable sample cannot raise it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dirty_run <= '0;
    else if (!tracking || clean) dirty_run <= '0;
    else if (dirty_run != 2'(LossCount)) dirty_run <= dirty_run + 1'b1;

  assign left_lock = dirty_run == 2'(LossCount);
endmodule
