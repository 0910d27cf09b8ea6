// Start-up sequencer and band search

module sequencer #(
  parameter int ProbeSettle = 4,
  parameter int ReadCycles  = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  // settings from the register block
  input  logic        request,
  input  logic        abort,
  input  logic        hold,
  input  logic        manual,
  input  logic [2:0]  manual_band,
  input  logic [7:0]  clamp_wait,
  input  logic [11:0] slew_timeout,
  // line flags, already synchronised
  input  logic        short_flag,
  input  logic        at_hi,
  input  logic        locked,
  input  logic        left_lock,
  // range verdict in range, already synchronised
  input  logic        range_ok,
  // line controls
  output logic        ctl_reset,
  output logic [2:0]  band,
  // status
  output logic        acknowledge,
  output logic [1:0]  phase,
  output logic [2:0]  reason,
  output logic        false_lock,
  output logic        finished,
  output logic        lock_lost,
  output logic        detect_enable,
  output logic        tracking
);
  // phases seen by the register block
  localparam logic [1:0] PhaseIdle = 2'd0, PhaseBusy = 2'd1, PhaseTrack = 2'd2, PhaseFail = 2'd3;

  // reasons from the search
  localparam logic [2:0] ReasonNone = 3'd0, ReasonNoBand = 3'd4, ReasonVhi = 3'd5,
                         ReasonNoLock = 3'd6;

  typedef enum logic [2:0] {
    Idle, Clamp, Settle, Read, Slew, Wait, Track, Fail
  } state_t;

  state_t      state;
  logic [11:0] timer;
  logic [3:0]  low, high, middle;
  logic [3:0]  short_count;
  logic        short_read;
  logic [3:0]  low_next, high_next;
  logic        start;

  // pick the upper middle of a search range
  function automatic logic [3:0] upper_middle(logic [3:0] bottom, logic [3:0] top);
    return 4'(({1'b0, bottom} + {1'b0, top} + 5'd1) >> 1);
  endfunction

  // search bounds hold band + 1, so 0 means no band
  assign middle     = upper_middle(low, high);
  assign short_read = short_count + {3'b0, short_flag} >= 4'(ReadCycles / 2);
  assign low_next   = short_read ? middle : low;
  assign high_next  = short_read ? high : middle - 4'd1;
  assign start      = request && !acknowledge && !hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= Idle;
      timer       <= '0;
      low         <= 4'd0;
      high        <= 4'd8;
      short_count <= '0;
      ctl_reset   <= 1'b1;
      band        <= 3'd0;
      acknowledge <= 1'b0;
      reason      <= ReasonNone;
      false_lock  <= 1'b0;
      finished    <= 1'b0;
      lock_lost   <= 1'b0;
    end else begin
      // drop the acknowledge once the request is gone
      if (!request) acknowledge <= 1'b0;

      if (hold) begin
        // park the line at the clamp
        state     <= Idle;
        ctl_reset <= 1'b1;
        finished  <= 1'b0;
      end else if (start) begin
        // take a request in any state
        acknowledge <= 1'b1;
        state       <= Clamp;
        timer       <= {4'b0, clamp_wait};
        low         <= 4'd0;
        high        <= 4'd8;
        ctl_reset   <= 1'b1;
        band        <= manual ? manual_band : 3'd3;
        reason      <= ReasonNone;
        false_lock  <= 1'b0;
        finished    <= 1'b0;
        lock_lost   <= 1'b0;
      end else if (abort && state != Idle && state != Fail) begin
        // the register block has failed this run on frequency
        state     <= Fail;
        ctl_reset <= 1'b1;
      end else begin
        case (state)
          Idle: ctl_reset <= 1'b1;

          // wait for the clamp to reach the probe voltage
          Clamp:
            if (timer != '0) timer <= timer - 1'b1;
            else if (manual) begin
              state     <= Slew;
              timer     <= slew_timeout;
              ctl_reset <= 1'b0;
            end else begin
              state       <= Read;
              timer       <= 12'(ReadCycles - 1);
              short_count <= '0;
            end

          // let the line settle in its new band
          Settle:
            if (timer != '0) timer <= timer - 1'b1;
            else if (low == high) begin
              state     <= Slew;
              timer     <= slew_timeout;
              ctl_reset <= 1'b0;
            end else begin
              state       <= Read;
              timer       <= 12'(ReadCycles - 1);
              short_count <= '0;
            end

          // read the short flop and halve the range
          Read:
            if (timer != '0) begin
              timer       <= timer - 1'b1;
              short_count <= short_count + {3'b0, short_flag};
            end else begin
              low  <= low_next;
              high <= high_next;
              if (low_next == high_next && low_next == 4'd0) begin
                state    <= Fail;
                reason   <= ReasonNoBand;
                finished <= 1'b1;
              end else begin
                state <= Settle;
                timer <= 12'(ProbeSettle - 1);
                if (low_next == high_next) band <= 3'(low_next - 4'd1);
                else band <= 3'(upper_middle(low_next, high_next) - 4'd1);
              end
            end

          // let the loop climb to half a period
          Slew:
            if (locked && range_ok) begin
              state    <= Track;
              finished <= 1'b1;
            end else if (locked) begin
              state <= Wait;
            end else if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              state     <= Fail;
              ctl_reset <= 1'b1;
              reason    <= at_hi ? ReasonVhi : ReasonNoLock;
              finished  <= 1'b1;
            end

          // hold lock until the range verdict, then end done or parked
          Wait:
            if (range_ok && locked && !false_lock) begin
              state    <= Track;
              finished <= 1'b1;
            end else if (range_ok) begin
              state      <= Fail;
              ctl_reset  <= 1'b1;
              reason     <= ReasonNoLock;
              false_lock <= 1'b1;
              lock_lost  <= 1'b1;
              finished   <= 1'b1;
            end else if (left_lock) begin
              false_lock <= 1'b1;
            end

          // watch the locked line
          Track:
            if (left_lock) false_lock <= 1'b1;

          Fail: ctl_reset <= 1'b1;

          default: begin
            state     <= Fail;
            ctl_reset <= 1'b1;
          end
        endcase
      end
    end

  // report the state to the register block
  always_comb
    case (state)
      Idle:    phase = PhaseIdle;
      Track:   phase = PhaseTrack;
      Fail:    phase = PhaseFail;
      default: phase = PhaseBusy;
    endcase

  assign detect_enable = state == Slew || state == Wait || state == Track;
  assign tracking      = state == Wait || state == Track;
endmodule
