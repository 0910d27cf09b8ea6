// DLL control logic

module dll_ctrl (
  input  logic        clk_logic,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic [2:0]  harm,
  input  logic        short_flag,
  input  logic        at_lo,
  input  logic        at_hi,
  output logic        en,
  output logic        div_rst_n,
  output logic        ctl_reset,
  output logic [2:0]  band,
  output logic [1:0]  sel_even,
  output logic [1:0]  sel_odd,
  output logic [7:0]  weight
);
  localparam int CountWidth    = 12;
  localparam int SettingsWidth = 41;
  localparam int StatusWidth   = 6;

  // reset value of the settings word: lock count 32, slew timeout 256, clamp wait 32
  localparam logic [SettingsWidth-1:0] SettingsReset =
    {1'b0, 1'b0, 1'b0, 1'b0, 3'd0, 6'd0, 8'd32, 12'd256, 8'd32};

  logic                     pclk_rst_n, monitor_arst_n, monitor_rst_n, logic_arst_n, logic_rst_n;
  logic                     status_rst_n;
  logic [CountWidth-1:0]    gray;
  logic                     ref_present, ref_lost, verdict_valid, below, above, window_restart;
  logic [CountWidth-1:0]    ref_count;
  logic [11:0]              pclk_freq;
  logic [SettingsWidth-1:0] settings_pclk, settings;
  logic [StatusWidth-1:0]   status_logic, status;
  logic                     range_ok_pclk, range_ok;
  logic                     finished_pclk, locked_pclk, false_lock_pclk;

  logic        request, abort, hold, manual;
  logic [2:0]  manual_band;
  logic [5:0]  phase_code;
  logic [7:0]  lock_count, clamp_wait;
  logic [11:0] slew_timeout;

  logic        acknowledge, false_lock, locked, left_lock, detect_enable, tracking;
  logic        finished, lock_lost;
  logic [1:0]  seq_phase;
  logic [2:0]  seq_reason;
  logic [2:0]  harm_sync;
  logic        short_sync, at_lo_sync, at_hi_sync;

  // resets of the three domains
  // The counter runs whenever the divider does. The sequencer is also held in
  // reset while the reference is missing, so it restarts cleanly when it returns.
  reset_sync pclk_reset (.clk(pclk), .arst_n(presetn), .rst_n(pclk_rst_n));

  assign monitor_arst_n = presetn && div_rst_n;
  reset_sync monitor_reset (.clk(clk_logic), .arst_n(monitor_arst_n), .rst_n(monitor_rst_n));

  assign logic_arst_n = presetn && ref_present;
  reset_sync logic_reset (.clk(clk_logic), .arst_n(logic_arst_n), .rst_n(logic_rst_n));

  assign status_rst_n = pclk_rst_n && ref_present;

  // count the logic clock
  gray_counter #(.Width(CountWidth)) counter (
    .clk(clk_logic), .rst_n(monitor_rst_n), .gray(gray)
  );

  ref_monitor #(.Width(CountWidth)) monitor (
    .pclk(pclk), .rst_n(pclk_rst_n), .div_run(div_rst_n), .gray(gray),
    .pclk_freq(pclk_freq), .restart(window_restart),
    .present(ref_present), .lost(ref_lost), .verdict_valid(verdict_valid),
    .below(below), .above(above), .window_count(ref_count)
  );

  // register block
  apb_regs registers (
    .pclk(pclk), .rst_n(pclk_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .ref_present(ref_present), .ref_lost(ref_lost), .verdict_valid(verdict_valid),
    .below(below), .above(above), .ref_count(ref_count),
    .pclk_freq(pclk_freq), .window_restart(window_restart),
    .seq_acknowledge(status[5]), .seq_phase(status[4:3]), .seq_band(status[2:0]),
    .seq_finished(finished_pclk), .seq_locked(locked_pclk), .seq_false_lock(false_lock_pclk),
    .seq_reason(seq_reason), .seq_lock_lost(lock_lost),
    .request(settings_pclk[40]), .abort(settings_pclk[39]), .hold(settings_pclk[38]),
    .manual(settings_pclk[37]), .manual_band(settings_pclk[36:34]),
    .phase_code(settings_pclk[33:28]), .lock_count(settings_pclk[27:20]),
    .slew_timeout(settings_pclk[19:8]), .clamp_wait(settings_pclk[7:0]),
    .range_ok(range_ok_pclk), .en(en), .div_rst_n(div_rst_n)
  );

  // carry the settings and the status across
  cdc_bus #(.Width(SettingsWidth), .ResetValue(SettingsReset)) settings_crossing (
    .src_clk(pclk), .src_rst_n(pclk_rst_n), .src_data(settings_pclk),
    .dst_clk(clk_logic), .dst_rst_n(logic_rst_n), .dst_data(settings)
  );

  assign {request, abort, hold, manual, manual_band, phase_code, lock_count, slew_timeout,
          clamp_wait} = settings;

  assign status_logic = {acknowledge, seq_phase, band};

  cdc_bus #(.Width(StatusWidth)) status_crossing (
    .src_clk(clk_logic), .src_rst_n(logic_rst_n), .src_data(status_logic),
    .dst_clk(pclk), .dst_rst_n(status_rst_n), .dst_data(status)
  );

  // carry the verdict and the sequencer's flags across on their own
  // The result's reason and lock_lost are set with finished and held until the
  // next request, so the register block reads them as a held word once it sees
  // finished through its synchroniser.
  sync_bits verdict_sync (
    .clk(clk_logic), .rst_n(logic_rst_n), .d(range_ok_pclk), .q(range_ok)
  );

  sync_bits #(.Width(3)) result_sync (
    .clk(pclk), .rst_n(status_rst_n), .d({finished, locked, false_lock}),
    .q({finished_pclk, locked_pclk, false_lock_pclk})
  );

  // synchronise the line flags
  sync_bits #(.Width(6)) flag_sync (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .d({harm, short_flag, at_lo, at_hi}),
    .q({harm_sync, short_sync, at_lo_sync, at_hi_sync})
  );

  // sequencer, lock detector and interpolator
  sequencer start_up (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .request(request), .abort(abort), .hold(hold), .manual(manual),
    .manual_band(manual_band), .clamp_wait(clamp_wait), .slew_timeout(slew_timeout),
    .short_flag(short_sync), .at_hi(at_hi_sync), .locked(locked), .left_lock(left_lock),
    .range_ok(range_ok), .ctl_reset(ctl_reset), .band(band),
    .acknowledge(acknowledge), .phase(seq_phase), .reason(seq_reason),
    .false_lock(false_lock), .finished(finished), .lock_lost(lock_lost),
    .detect_enable(detect_enable), .tracking(tracking)
  );

  lock_detect detector (
    .clk(clk_logic), .rst_n(logic_rst_n),
    .enable(detect_enable), .tracking(tracking), .lock_count(lock_count),
    .harm(harm_sync), .short_flag(short_sync), .at_lo(at_lo_sync), .at_hi(at_hi_sync),
    .locked(locked), .left_lock(left_lock)
  );

  phase_stepper stepper (
    .clk(clk_logic), .rst_n(logic_rst_n), .target(phase_code),
    .sel_even(sel_even), .sel_odd(sel_odd), .weight(weight)
  );
endmodule
