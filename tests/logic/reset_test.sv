// Reset test of the control logic

`timescale 1ns / 1ps

module reset_test;
  localparam int OutputBits = 52;

  logic        clk_logic, pclk, presetn;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic [2:0]  harm;
  logic        short_flag, at_lo, at_hi;
  logic        en, div_rst_n, ctl_reset;
  logic [2:0]  band;
  logic [1:0]  sel_even, sel_odd;
  logic [7:0]  weight;
  logic        pclk_running, logic_running;
  logic [OutputBits-1:0] unknown_seen;
  int          checks;

  dll_ctrl dut (.*);

  // clocks that can be stopped
  initial begin
    pclk = 1'bx;
    forever begin
      #10;
      pclk = pclk_running ? (pclk === 1'b1 ? 1'b0 : 1'b1) : pclk;
    end
  end

  initial begin
    clk_logic = 1'bx;
    forever begin
      #5.714;
      clk_logic = logic_running ? (clk_logic === 1'b1 ? 1'b0 : 1'b1) : clk_logic;
    end
  end

  // mark every output bit that is unknown now
  task automatic check(string when);
    logic [OutputBits-1:0] outputs, unknown;
    outputs = {prdata, pready, pslverr, en, div_rst_n, ctl_reset, band, sel_even, sel_odd, weight};
    for (int i = 0; i < OutputBits; i++) unknown[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
    if (unknown != '0) $display("reset_test: %0d unknown output bits %s", $countones(unknown), when);
    unknown_seen |= unknown;
    checks++;
  endtask

  task automatic drive_idle();
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    harm = '0;
    short_flag = 1'b0;
    at_lo = 1'b0;
    at_hi = 1'b0;
  endtask

  task automatic drive_unknown();
    psel = 1'bx;
    penable = 1'bx;
    pwrite = 1'bx;
    paddr = 'x;
    pwdata = 'x;
    harm = 'x;
    short_flag = 1'bx;
    at_lo = 1'bx;
    at_hi = 1'bx;
  endtask

  initial begin
    unknown_seen = '0;
    checks = 0;
    pclk_running = 1'b0;
    logic_running = 1'b0;

    // reset with every input and both clocks unknown
    $display("reset_test: reset with unknown inputs and stopped clocks");
    drive_unknown();
    presetn = 1'b0;
    #50 check("in reset, clocks stopped");

    // reset with the clocks running and the inputs still unknown
    $display("reset_test: reset with unknown inputs and running clocks");
    pclk_running = 1'b1;
    logic_running = 1'b1;
    repeat (10) begin
      #20 check("in reset, clocks running");
    end

    // release with the inputs driven and no logic clock
    $display("reset_test: release without the logic clock");
    drive_idle();
    logic_running = 1'b0;
    #20 presetn = 1'b1;
    repeat (50) begin
      #20 check("after release, no logic clock");
    end

    // enable the bias and start the logic clock
    $display("reset_test: enable and run the logic clock");
    @(posedge pclk) #1;
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = 8'h00;
    pwdata = 32'h1;
    @(posedge pclk) #1 penable = 1'b1;
    @(posedge pclk) #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    logic_running = 1'b1;
    repeat (100) begin
      #20 check("after release, logic clock running");
    end

    // reset again in the middle of operation
    $display("reset_test: reset while running");
    presetn = 1'b0;
    #3 check("reset while running");
    #40 presetn = 1'b1;
    repeat (50) begin
      #20 check("after the second release");
    end

    $display("reset_test: %0d checks", checks);
    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $finish;
  end
endmodule
