// APB register block

module apb_regs #(
  parameter logic [31:0] Id         = 32'h444c_4c01,
  parameter int          BiasWaitNs = 320
) (
  input  logic        pclk,
  input  logic        rst_n,
  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // reference monitor
  input  logic        ref_present,
  input  logic        ref_lost,
  input  logic        verdict_valid,
  input  logic        below,
  input  logic        above,
  input  logic [11:0] ref_count,
  output logic [11:0] pclk_freq,
  output logic        window_restart,
  // status from the logic clock domain, as a held word
  input  logic        seq_acknowledge,
  input  logic [1:0]  seq_phase,
  input  logic [2:0]  seq_band,
  // sequencer flags, already synchronised
  input  logic        seq_finished,
  input  logic        seq_locked,
  input  logic        seq_false_lock,
  // sequencer result, held while seq_finished is set
  input  logic [2:0]  seq_reason,
  input  logic        seq_lock_lost,
  // settings for the logic clock domain
  output logic        request,
  output logic        abort,
  output logic        hold,
  output logic        manual,
  output logic [2:0]  manual_band,
  output logic [5:0]  phase_code,
  output logic [7:0]  lock_count,
  output logic [11:0] slew_timeout,
  output logic [7:0]  clamp_wait,
  output logic        range_ok,
  // analog controls
  output logic        en,
  output logic        div_rst_n
);
  localparam logic [5:0] AddrCtrl = 6'h0, AddrStatus = 6'h1, AddrBand = 6'h2,
                         AddrPhase = 6'h3, AddrLockCfg = 6'h4, AddrId = 6'h5,
                         AddrPclkFreq = 6'h6;

  localparam logic [1:0] PhaseIdle = 2'd0;

  localparam logic [2:0] ReasonNone = 3'd0, ReasonNoRef = 3'd1, ReasonBelow = 3'd2,
                         ReasonAbove = 3'd3;

  // one APB cycle adds 16000 / BiasWaitNs, and the wait ends when the sum
  // reaches FREQ, so it lasts BiasWaitNs at any APB clock
  localparam int BiasStep = 16000 / BiasWaitNs;

  logic        write, setup_read, start_write, accepted;
  logic [5:0]  word;
  logic        mapped;
  logic        cal_pending, running, cal_done, cal_fail, false_lock;
  logic [2:0]  reason;
  logic        locked, busy, in_range, take_result;
  logic [12:0] bias_time;
  logic [31:0] read_word;

  assign word        = paddr[7:2];
  // take writes to mapped words alone
  assign mapped      = word <= AddrPclkFreq && paddr[1:0] == 2'b00;
  assign write       = psel && penable && pwrite && mapped;
  assign setup_read  = psel && !penable && !pwrite;
  assign start_write = write && word == AddrCtrl && pwdata[1];

  // the sequencer takes the request
  assign accepted = request && seq_acknowledge && ref_present;

  // restart the frequency window on a request
  // The write comes before the sequencer can take the request, so no verdict
  // from before the request can finish this calibration.
  assign window_restart = start_write;

  // settings
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      en           <= 1'b0;
      manual       <= 1'b0;
      hold         <= 1'b0;
      manual_band  <= 3'd0;
      phase_code   <= 6'd0;
      lock_count   <= 8'd32;
      slew_timeout <= 12'd256;
      clamp_wait   <= 8'd32;
      pclk_freq    <= 12'd800;
    end else if (write) begin
      case (word)
        AddrCtrl: begin
          en     <= pwdata[0];
          manual <= pwdata[2];
          hold   <= pwdata[3];
        end
        AddrBand:  manual_band <= pwdata[2:0];
        AddrPhase: phase_code  <= pwdata[5:0];
        AddrLockCfg: begin
          lock_count   <= pwdata[7:0];
          slew_timeout <= pwdata[19:8];
          clamp_wait   <= pwdata[27:20];
        end
        AddrPclkFreq: pclk_freq <= pwdata[11:0];
        default: ;
      endcase
    end

  // release the divider once the bias has had time to start
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      bias_time <= '0;
      div_rst_n <= 1'b0;
    end else if (!en) begin
      bias_time <= '0;
      div_rst_n <= 1'b0;
    end else if (!div_rst_n) begin
      bias_time <= bias_time + 13'(BiasStep);
      div_rst_n <= bias_time + 13'(BiasStep) >= {1'b0, pclk_freq};
    end

  // pass an in-range verdict to the sequencer, which ends the run on its own lock state
  // The verdict counts only while this block runs the calibration, so a
  // verdict from before a request can never reach the sequencer.
  assign in_range    = verdict_valid && !below && !above;
  assign take_result = running && en && ref_present && in_range && seq_finished;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) range_ok <= 1'b0;
    else range_ok <= running && in_range;

  // calibration request, result and reason
  // The sequencer's flags only count while the reference is present, because
  // the logic clock domain is held in reset and its words are stale otherwise.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      cal_pending <= 1'b0;
      request     <= 1'b0;
      running     <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      reason      <= ReasonNone;
      false_lock  <= 1'b0;
      abort       <= 1'b0;
    end else begin
      // raise the request once the last one is fully acknowledged
      if (accepted) begin
        request     <= 1'b0;
        cal_pending <= 1'b0;
        running     <= 1'b1;
        cal_fail    <= 1'b0;
        reason      <= ReasonNone;
      end else if (cal_pending && !request && !seq_acknowledge) begin
        request <= 1'b1;
      end

      // finish a running calibration on a range failure or the sequencer's result
      if (running) begin
        if (!en) begin
          running <= 1'b0;
        end else if (verdict_valid && (below || above)) begin
          running  <= 1'b0;
          cal_fail <= 1'b1;
          reason   <= below ? ReasonBelow : ReasonAbove;
          abort    <= 1'b1;
        end else if (ref_present && seq_phase == PhaseIdle) begin
          running <= 1'b0;
        end else if (take_result) begin
          running <= 1'b0;
          if (seq_reason == ReasonNone) begin
            cal_done <= 1'b1;
          end else begin
            cal_fail   <= 1'b1;
            reason     <= seq_reason;
            false_lock <= seq_lock_lost;
          end
        end
      end

      // flag a lost reference whenever the bias is on
      // The logic clock domain is in reset with the line parked, so no result stands.
      if (en && ref_lost) begin
        running  <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b1;
        reason   <= ReasonNoRef;
      end

      if (cal_done && ref_present && seq_false_lock) false_lock <= 1'b1;

      // a new request clears the last result at once
      if (start_write) begin
        cal_pending <= 1'b1;
        running     <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;
        reason      <= ReasonNone;
        false_lock  <= 1'b0;
        abort       <= 1'b0;
      end
    end

  assign busy   = cal_pending || running;
  assign locked = cal_done && ref_present && seq_locked;

  // read data is registered in the setup phase
  always_comb
    case (word)
      AddrCtrl:     read_word = {28'b0, hold, manual, cal_pending, en};
      AddrStatus:   read_word = {20'b0, ref_present, seq_band, reason, false_lock, cal_fail,
                                 cal_done, busy, locked};
      AddrBand:     read_word = {29'b0, manual_band};
      AddrPhase:    read_word = {26'b0, phase_code};
      AddrLockCfg:  read_word = {4'b0, clamp_wait, slew_timeout, lock_count};
      AddrId:       read_word = Id;
      AddrPclkFreq: read_word = {4'b0, ref_count, 4'b0, pclk_freq};
      default:      read_word = '0;
    endcase

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup_read) begin
      prdata  <= mapped ? read_word : '0;
      pslverr <= !mapped;
    end else if (psel && !penable) begin
      prdata  <= '0;
      pslverr <= !mapped;
    end

  assign pready = 1'b1;
endmodule
