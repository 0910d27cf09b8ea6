// Interpolator code stepper

module phase_stepper (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,
  output logic [1:0] sel_even,
  output logic [1:0] sel_odd,
  output logic [7:0] weight
);
  logic [5:0] code, distance, code_next;
  logic [1:0] even_next, odd_next;
  logic [7:0] weight_next;
  logic       even_idle, odd_idle;

  // decode a code into selects and a thermometer weight
  // Phase k = c / 8 carries 8 - s units and phase k + 1 carries s units, s = c mod 8.
  // The weight counts the units on the odd mux.
  function automatic logic [11:0] decode(logic [5:0] c);
    logic [2:0] k, s;
    logic [3:0] odd_units;
    logic [1:0] even_select, odd_select;
    logic [7:0] therm;
    k = c[5:3];
    s = c[2:0];
    if (!k[0]) begin
      even_select = k[2:1];
      odd_select  = k[2:1];
      odd_units   = {1'b0, s};
    end else begin
      odd_select  = k[2:1];
      even_select = k[2:1] + 2'd1;
      odd_units   = 4'd8 - {1'b0, s};
    end
    for (int i = 0; i < 8; i++) therm[i] = i < odd_units;
    return {even_select, odd_select, therm};
  endfunction

  // step the short way round the circle
  assign distance  = target - code;
  assign code_next = (distance == '0) ? code :
                     (distance[5] && distance != 6'd32) ? code - 1'b1 : code + 1'b1;
  assign {even_next, odd_next, weight_next} = decode(code_next);

  assign even_idle = weight == 8'hff;
  assign odd_idle  = weight == 8'h00;

  // move a select only while its mux carries no current, else move one unit
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code     <= '0;
      sel_even <= '0;
      sel_odd  <= '0;
      weight   <= '0;
    end else if (even_idle && sel_even != even_next) begin
      sel_even <= even_next;
    end else if (odd_idle && sel_odd != odd_next) begin
      sel_odd <= odd_next;
    end else if (code_next != code) begin
      code   <= code_next;
      weight <= weight_next;
    end
endmodule
