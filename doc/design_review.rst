Design review
=============

The plan of aarphi was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults that they could show. A second review of the plan added DR-11 to DR-16, a review of the first closed loop (commit 3541160) added DR-17 to DR-26, a review of the logic, the model and the corners (commit 6b0dc61) added DR-27 to DR-39, and a review of commit 2043931, which tried the project on a fresh clone, ran the line's mismatch bench and a transistor loop at a drifted lock point and drove the logic through new cases, added DR-40 to DR-49. DR-49 lists what the logic's flow must constrain and is taken up with the flow. Every case below is kept with the run that covers it. Where that run belongs to a part that is not built yet, it is named as planned and the case stands in ``signoff/pending``.

Severity is high where the case loses lock, misses a binding row or reports a false status, and medium where it eats a budget.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The bands miss 600 to 800 MHz at a corner. RC spreads by 1.85 to 1.97 between fast and slow, and a tuning of 1.3 with 9% steps spans only 2.38, so the fastest band stops near 785 MHz at ss.
     - high
     - Each band tunes by 1.5 or more inside the window at every corner, and the union spans more than 3.1 at tt (see DR-15).
     - line bench rows ``band_low``, ``band_high``, ``band_overlap`` at every corner (CI's sign-off run of commit a69abdc, schematic): smallest tuning ratio 1.727 at tt, 1.603 at ss, 1.808 at ff. A scratch line run at the fast, hot, low-supply crossing gave a tuning ratio of 1.39, below the 1.5 of the fix; the crossings stand in ``signoff/pending``.
   * - DR-2
     - Loop bandwidth above 40 MHz when the correction per cycle reaches 28 to 37%.
     - high
     - Loop capacitor of 3 pF and a pump whose gain holds the correction between 0.05 and 0.2. Bandwidth is taken from the exact sampled response.
     - Superseded by DR-17: the loop capacitor is now 3.2 pF and the pump's gain follows the band. ``loop`` prints ``correction_per_cycle`` and ``bandwidth_mhz`` from the settling, and row ``loop_bandwidth`` judges the fitted model. Earlier: ``loop`` with the 3 pF ``loop_cap`` gave 0.135 at tt, 0.046 at ss and 0.208 at ff (CI's sign-off run of commit a69abdc, schematic). The ss and ff figures lay just outside the planned 0.05 to 0.2 and are listed in ``signoff/pending``. Row ``loop_bandwidth`` needs the model (planned, pending).
   * - DR-3
     - Calibration locks below the control window when ``ctl_reset`` pulls ``vctl`` to ground, where the pump is unbalanced.
     - high
     - ``ctl_reset`` clamps ``vctl`` to ``vlo``, the window's lower edge, and lock requires ``vctl`` inside the window.
     - ``loop`` prints ``vctl_lock_v`` with ``vlo_v`` and ``vhi_v``, and ``locked`` requires the window: 0.723 V in 0.490 to 0.919 V at tt, 0.705 V in 0.447 to 0.860 V at ss, 0.807 V in 0.553 to 0.991 V at ff (CI's sign-off run of commit a69abdc, schematic). The pump bench prints its compliance window, 0.22 to 1.22 V at tt (``make pump``).
   * - DR-4
     - The lock detector cannot see a railed loop, and three probes cannot tell nine outcomes apart.
     - high
     - ``vctl_mon`` flags ``vctl`` at either window edge and gates ``LOCKED``. The search uses four probes.
     - ``vctl_mon`` gates ``LOCKED`` in the RTL. Logic bench cases ``manual_band_rail``, ``below_range_550``, ``above_range_850`` and ``false_lock_flags`` pass (``make bringup``, commit 393108d). Model rows ``false_lock`` (0) and ``preset_locks`` (16 of 16) at tt and ss (``signoff sim signoff/aarphi.toml model``, commit 6da0969). Planted fault ``lock_without_window`` removes the window from the lock condition and fails ``logic_failures``.
   * - DR-5
     - A short flop timed from the reference's falling edge loses its skew to duty-cycle error.
     - medium
     - The short flop samples the inverted tap 4, held back by the skew, on the reference's rising edge.
     - detector bench, lock cases at 45% and 55% reference duty cycle, counted in ``false_flags``: 0 at tt, ss and ff, with a skew of 61.6, 72.2 and 49.7 ps (CI's sign-off run of commit a69abdc, schematic).
   * - DR-6
     - A missing reference freezes calibration and leaves ``LOCKED`` set.
     - high
     - Sticky request with a synchronised acknowledge, and a reference monitor on the APB clock.
     - Logic bench cases ``no_reference``, ``reference_lost`` and ``late_reference`` pass (``make bringup``, commit 393108d).
   * - DR-7
     - The interpolator code tears across clocks and makes a runt pulse.
     - medium
     - Held register with a toggle handshake, and the code steps one LSB a logic cycle.
     - Logic bench case ``phase_sweep`` passes (``make bringup``, commit 393108d). The pi bench prints the ``tx_clk`` pulse width.
   * - DR-8
     - Unequal tap loads make the tap 3 to tap 4 spacing short, and a mux pair that loads more when selected moves the spacings with the code.
     - medium
     - A dummy stage after S4, dummy mux pairs on tap 0, and mux inputs whose load does not depend on selection.
     - line bench prints the nominal spacings: worst error 2.81 ps at tt, 2.80 ps at ss, 2.63 ps at ff (CI's sign-off run of commit a69abdc, schematic). The pi bench's mux input capacitance is 5.583 fF selected against 5.555 fF idle at tt. Row ``phase_spacing`` on the mismatch bench misses with 30.5 ps against 10 (CI's sign-off run of commit 5bd765d) and stands in ``signoff/pending``.
   * - DR-9
     - A ripple bench without the loop capacitor passes all the ripple to the PMOS gates.
     - medium
     - The ripple bench carries ``loop_cap`` to VDD and the pump's output in its hold state.
     - Row ``supply_ripple`` on the ripple bench: 0.52 ps added at ss (``signoff sim signoff/aarphi.toml ripple --corner ss``, commit 4bdd9da).
   * - DR-10
     - CI time counted the mismatch run at three corners and left out the drawn line.
     - medium
     - The mismatch run is counted once, and the analog configuration adds about 25 CPU-minutes.
     - CI wall time in each closing note. The clean-clone CI run of commit a69abdc took 24 minutes (1443 s) on 8 cores, without the mismatch run and the drawn line, which are not built yet.
   * - DR-11
     - A band chosen at one temperature can lose lock as the chip drifts to the other extreme, because the resistor and the PMOS loads move the delay by more than the window has left.
     - high
     - The line bench reports the delay drift from -40 C to 125 C at a fixed ``vctl``. The search will probe at an inner ``vctl`` that reserves the drift both ways, with model cases that calibrate at one extreme and drift to the other.
     - line bench at tt: band 4 moves by 71.7 ps (10.3%) from -40 C to 125 C, 15% of that band's tuning range (CI's sign-off run of commit a69abdc, schematic). The search probes at ``vprobe``, a fifth of the window above ``vlo``. The model's drift cases (calibrate at one extreme, drift to the other, at 600, 700 and 800 MHz) hold 0 of 6 at tt and 1 of 6 at ss (``signoff sim signoff/aarphi.toml model``, commit 6da0969), so this case stands in ``signoff/pending``.
   * - DR-12
     - The sampling clock's delay lowers the detector's gain and gives a second zero crossing at twice the clock delay, so the sign can reverse inside the search's range.
     - high
     - Both sampled signals pass through matched CML buffers inside ``spd``, so they cross near the sampling edge, and the remaining clock delay is bounded.
     - sampler bench, project rows ``sampler_sign`` and ``sampler_clock_delay`` (at most 50 ps): with the sampler matched for offset, the remaining clock delay is 43.4 ps at tt (``signoff sim signoff/aarphi.toml sampler --corner tt``, commit 4bdd9da) and 11.4 ps at ff (.ci/run on a clean clone of commit 41a190d), but at ss the held edge is 68.7 ps late and the sign is wrong at 0.4 of a period at 600 MHz (commit 4bdd9da), so both rows stand in ``signoff/pending`` at ss. Earlier, with the first sampler: 17.4, 42.5 and 24.2 ps (CI's sign-off run of commit a69abdc).
   * - DR-13
     - The loop bench uses nominal devices, so the static error misses the sampler, transconductor and tap-buffer offsets that dominate its budget.
     - high
     - A short fixed-seed mismatch run of the tap buffers, samplers and transconductor, whose worst timing offset is added to the loop's static error before both rows are judged.
     - ``loop`` runs the offset deck on 16 fixed seeds in its own band and adds the worst offset to the nominal static error: 2.72 + 15.71 = 18.43 ps at tt, 5.56 + 16.71 = 22.27 ps at ss, 0.17 + 17.15 = 17.33 ps at ff, against 25 (``signoff sim signoff/aarphi.toml loop --corner C --at fin=800e6``, commit 6da0969). The attempts that brought the offset down are in the design failure note on the detector path's offset under mismatch. ``make offset-shares`` at tt splits the offset's one-sigma value of 8.49 ps by device: the pump 7.62 ps, of which its two mirror diodes give 4.19 ps each, each tap buffer 2.37 ps and the sampler 1.70 ps (commit d8b44b2, schematic). A pump with diodes of four times the area halved the pump's share, but slowed the recovery of its mirror nodes, and the rebuilt sampler and the PTAT window each moved the fixed seeds enough to fail the static error row at ss, so all three stay out of this release (same note).
   * - DR-14
     - Deterministic jitter timed against tap 0 at code 4 cancels the share of S0 and half the line, and reads half the real output jitter.
     - medium
     - ``loop`` times ``tx_clk`` against the clock at S0's input, with the interpolator at code 32, which puts all five stages in the path.
     - ``loop`` figure ``dj_pp_ps``: 0.03, 0.17 and 0.04 ps at tt, ss and ff (CI's sign-off run of commit a69abdc, schematic).
   * - DR-15
     - The band span leaves out the short flop's skew, so calibration can reject 800 MHz at the slow corner.
     - high
     - The span is at least 3.1 to 1 at tt with band steps near 13%, and ``f_high_mhz`` counts the largest skew of 80 ps.
     - line bench ``f_high_mhz`` at every corner, and project row ``band_span`` (at least 3.1): span 3.839, 3.669 and 3.899 at tt, ss and ff (CI's sign-off run of commit a69abdc, schematic).
   * - DR-16
     - Firmware that restarts calibration can read the previous ``CAL_DONE`` and ``LOCKED`` as the new result.
     - high
     - A ``CAL_START`` write sets ``CAL_BUSY`` and clears ``CAL_DONE``, ``CAL_FAIL`` and ``LOCKED`` in the APB domain at once, until the sequencer acknowledges that request.
     - Logic bench case ``restart_locked`` passes (``make bringup``, commit 393108d).
   * - DR-17
     - The per-cycle correction runs from 0.04 (ss, 800 MHz) to about 0.6 (tt, 700 MHz, band 5), where the sampled loop's bandwidth is near 90 MHz.
     - high
     - The pump's enable is a fixed time from the sampling edge, its mirrors shed a unit for each band step (four units in band 0, two in band 7), and the loop capacitor is 3.2 pF.
     - ``loop`` ``bandwidth_mhz`` at 800 MHz: 21.9 at tt, 8.9 at ss, 15.2 at ff (``signoff sim signoff/aarphi.toml loop --corner C --at fin=800e6``, commit 6da0969); at 600 MHz: 2.7 at tt, 9.3 at ss, 27.5 at ff (commit 4bdd9da, the same circuits). Model row ``loop_bandwidth``, the highest over every band that the search can pick from 600 to 800 MHz: 25.5 MHz at tt and 16.1 MHz at ss (``signoff sim signoff/aarphi.toml model --corner C``, commit 6da0969) and 25.0 MHz at ff (commit 4bdd9da, the same circuits). The correction per cycle still spans 0.028 (tt, 600 MHz, band 6) to 0.249 (ff, 600 MHz, band 7) in the closed loop, wider than the planned 0.05 to 0.25, and stands in ``signoff/pending``. The pump's pairs now compare like sides of the held paths, which keeps them at balance in lock: at ss, -40 C, 1.71 V, high RC the correction fell from 0.467 to 0.247 (36.3 MHz) at 800 MHz and from 0.544 to 0.314 (36.4 MHz) at 600 MHz, and at tt 800 MHz it reads 0.150 (20.7 MHz), with no overshoot (``signoff sim`` of a configuration with the crossing corners and ``signoff sim signoff/aarphi.toml loop --corner tt --at fin=800e6``, commit 814863d).
   * - DR-18
     - The loop rings: 25% overshoot at ff 600 MHz and 62% at ss, -40 C, 1.71 V, 800 MHz, where a node of the detector path carries charge between cycles.
     - high
     - The pump's diode loads carry a keep-alive current, so they return to the same state within a cycle, and the sampler's held nodes settle within the track phase at every corner.
     - ``loop`` ``overshoot_pct`` (project rows ``loop_overshoot`` and ``loop_overshoot_600``, at most 5%): 0 at tt, ss and ff at 800 MHz (commit 6da0969) and 0 at tt, ss and ff (commit 4bdd9da) at 600 MHz. The crossings' loop runs are in the crossings record.
   * - DR-19
     - ``make loop FIN=700e6`` at tt locks and then exits 1, because ``correction_per_cycle`` finds too few cycles between its floor and ceiling.
     - medium
     - The correction is fitted from every cycle of the settling that lies clear of the static error, and a figure that no row needs never stops the bench.
     - ``make loop FIN=700e6`` at tt: the loop locks in band 4 with a static error of 2.46 ps, a gain of 0.114 with the late charge (16.4 MHz) and no overshoot, from a first own cycle 116.3 ps above lock, and ``make loop`` ends with a zero status (commit 14044f0, schematic; at commit ee63e39 it read a correction of 0.0337 from a start of 48.6 ps). ``signoff sim`` still exits 1 there, because ``model_agreement`` has no figure away from 800 MHz, so ``make loop`` ends cleanly once the loop has printed its figures and names each row that it could not judge (commit fbd5f8f; its closing step was checked on the log of that 700 MHz run, and the loop was not run again).
   * - DR-20
     - The loop starts 4% to 7% of a period from lock, not 10%, when the band cannot reach 0.4 of a period at ``vlo``.
     - medium
     - The preset takes 0.4 or 0.6 of a period, whichever the chosen band reaches inside the window, and the window's edge only when it reaches neither.
     - ``loop`` ``start_error_ps`` at 800 MHz: -124.81 at tt, -112.86 at ss (band 0 reaches neither, so the preset takes ``vlo``), -124.56 at ff (commit 6da0969). At tt 600 MHz the band reaches neither either, and the start is listed in ``signoff/pending``.
   * - DR-21
     - The converter, the pump and the window monitor have no row and never run at ss and ff. The converter's duty cycle is 53% at ss, -40 C.
     - medium
     - Project rows ``converter_duty`` (45 to 55%), ``pump_compliance`` and ``monitor_low_edge``, ``monitor_high_edge`` (0 to 40 mV inside the window).
     - ``converter_duty`` 49.41% at ss (``signoff sim signoff/aarphi.toml c2c --corner ss``, commit cd04af1). Pump and monitor at ss: compliance 0.31 to 1.15 V, monitor 22.5 and 17.5 mV inside ``vlo`` and ``vhi`` (``signoff sim signoff/aarphi.toml pump --corner ss``, commit 6da0969).
   * - DR-22
     - An overshoot counted past zero fails a monotonic approach to -1.7 ps, reads 5.2% for a start above half a period that settles at -6.5 ps, and 2.4% for a loop that rings 8 ps past its -5 ps mean.
     - high
     - Overshoot is taken past the settled mean of the last ten cycles, in the direction of travel, in % of the step to that mean, and is 0 for a monotonic approach.
     - ``make test``: tests ``overshoot-monotonic``, ``overshoot-through-zero`` and ``overshoot-ringing`` of the measurement library, with the three signals of the case.
   * - DR-23
     - A 550 MHz input locks at tt, where the slowest band reaches 375 MHz, so calibration reports no failure below the range, and the same input rails at ff.
     - high
     - The reference monitor counts ``clk_logic`` over a fixed APB window, and calibration fails with a below-range or above-range reason outside 600 to 800 MHz with a guard for the APB clock's tolerance.
     - Logic bench cases ``below_range_550`` and ``above_range_850``, row ``calibration_failure`` (``make bringup``, commit 393108d). The above-range case has its own project row, ``calibration_above_range`` (``make bringup``, commit 321f4ea).
   * - DR-24
     - ``CAL_START`` written before the reference starts ends with ``LOCKED``, ``CAL_DONE`` and ``CAL_FAIL`` with ``NO_REF`` all set.
     - high
     - Reference presence is a live status bit, and the sequencer's acknowledge clears ``CAL_FAIL`` and its reason.
     - Logic bench case ``late_reference``: ``CAL_START`` with no reference and the reference 5 us later ends locked with ``CAL_FAIL`` clear (``make bringup``, commit 393108d).
   * - DR-25
     - With the probe moved inward for drift, the stage passes ``band_high`` taken at ``vlo`` and yet the search at ss 800 MHz rejects an in-range input.
     - high
     - ``f_high_mhz`` is taken at the probe voltage with the largest skew, and the drawn stage's row ``stage_fast_delay`` is at most 131 ps at 1.25 V gate-source.
     - line bench ``f_high_mhz`` at ss: 829.9 MHz (``signoff sim signoff/aarphi.toml line --corner ss``, commit 20f3547). Row ``stage_fast_delay`` belongs to the drawn line and stands in ``signoff/pending``.
   * - DR-26
     - Rows at 600 and 800 MHz with ``at`` on both run the loop three times a corner, and every loop run repeating the fit and the offset runs puts CI near 290 CPU-minutes.
     - medium
     - The 600 MHz rows carry ``at``, their 800 MHz twins share the default run, and only the 800 MHz run fits the model and runs the offsets, once a corner.
     - CI wall and CPU time in each closing note.
   * - DR-27
     - At tt 600 MHz the loop bench reads a correction of 0.0574 (5.6 MHz), where every pair of cycles between 3 and 30 ps decays by 0.87 to 0.88. Its first crossing pair comes from the line's start from its operating point (60.3 ps, then 136.5 ps while ``vctl`` falls from the preset), and the fit keeps it.
     - high
     - The start, the settling time and the overshoot count from the first cycle that the loop produced, the first whose step to the next moves with ``vctl`` by the line's gain that the later cycles show (``measure::first_loop_cycle``). The gain is fitted on the small-signal cycles as in DR-28.
     - ``make test``: tests ``first-cycle-*`` of the measurement library and ``test_fit_gain`` of the model tests on ``tests/cases/loop_startup.txt``, where commit 6b0dc61 reads 0.0490 (4.8 MHz) and a start of 59.9 ps against a gain of 0.107 and a start of 136.1 ps. Loop at tt 600 MHz: the loop's own cycles start at cycle 1 (136.5 ps), gain 0.110, decay 0.871 a cycle against the waveform's 0.878, 12.9 MHz (``signoff sim signoff/aarphi.toml loop --corner tt --at fin=600e6``, commit 9b5abab, schematic). The other corners are in the README's closed-loop table.
   * - DR-28
     - At ss, -40 C, 1.71 V, 800 MHz the ratio of successive errors falls from 0.78 at 30 ps to 0.70 near lock, and the bench prints 0.2466 and 36.3 MHz from a first-order fit that weighs the slewing cycles. With the pump's late charge a decay of 0.70 is a gain near 0.18 and about 35 MHz, at the edge of ringing.
     - high
     - The late-charge shares are measured at each run's corner and frequency from the fit's pump levels, each held for six cycles (``model/sampled.py``, ``late_shares``). The gain is fitted by running e(n+1) = e(n) - a (g0 e(n) + g1 e(n-1) + ...) with those shares against the cycles within the pump's linear span and above the settled scatter (``fit_gain``), and the bandwidth is the -3 dB point of a G(z) / (z - 1 + a G(z)) at that gain. The bench prints the gain, the decay ratio and the waveform's own ratio beside the bandwidth. Lowering the line's gain at the cold slow end, at its cause, belongs to the analog work and is not part of this fix.
     - ``make test``: ``test_late_shares``, ``test_sampled_roots`` (0.80 at a = 0.15 and 0.61 near 0.2 with the tt shares), ``test_sampled_bandwidth`` and ``test_fit_gain`` on ``tests/cases/loop_slew.txt`` and ``loop_delayed.txt``, where commit 6b0dc61 reads 0.2519 (37.2 MHz) and 0.2874 (43.6 MHz) against a gain of 0.187 (36.9 MHz). Project rows ``loop_bandwidth_closed`` and ``loop_bandwidth_closed_600`` at tt, ss and ff: at most 28.1 MHz (ff, 600 MHz), with printed decay ratios within 3% of the waveforms' (README's closed-loop table). The crossings' loops are in the crossings record: at ss, -40 C, 1.71 V, high RC the loop decays by 0.70 a cycle near lock at 800 MHz, which the shares read as a gain of 0.165 and 33.0 MHz, and at 600 MHz a gain of 0.221 gives 33.4 MHz with a complex pair of dominant roots of magnitude 0.614 (``signoff sim`` of the crossing configuration, loop, commit 14044f0, schematic). With the repaired bias, the swing clamp and the larger band steps (commit ae52518) the loop gain at ``ss_cold`` is 0.169 at 800 MHz (33.9 MHz, real dominant roots 0.674 and 0.641) and 0.154 at 600 MHz (19.8 MHz), and at tt, ss and ff it lies between 0.053 and 0.192 with at most 25.6 MHz (CI of that commit). The clamp acts only near ``vhi``, and the cold lock points lie in the fast half of the window, where the line's gain follows the pfet's threshold, so the gain there fell only with the sampler's and the pump's gain (failure note on the line's gain at ss and -40 C).
   * - DR-29
     - The fastest band at ss reaches 829.9 MHz at the probe voltage with the skew, 3.7% above 800 MHz, and an extracted line runs at 0.45 to 0.8 of its schematic.
     - high
     - The stage's fixed load falls from about 100 to 38 fF and the band steps grow to 48, 93 and 202 fF, so the span grows from 3.7 to 4.4 at ss while the slowest band still reaches 600 MHz at ff. Each output carries 8 fF of estimated wire for about 80 um of net along the bank plates.
     - Line bench with the swing clamp and the repaired bias: ``f_high_mhz`` 1023.3 MHz at ss (28% above 800 MHz), ``f_low_mhz`` 561.0 MHz at ff, overlap at least 28.7% and span 4.451 to 4.607 at tt, ss and ff (CI of commit ae52518, schematic). At the crossings the stage of commit 1d8e502 holds every band row, and its smallest tuning ratio of a band is 1.373 at ``ff_hot_low`` and 1.470 at ``ss_rc_low`` against a planned 1.5 (``signoff/pending``, crossings). Row ``stage_fast_delay`` belongs to the drawn line.
   * - DR-30
     - At ss, -40 C, 1.71 V the bias core's follower has 20 mV across it and its mirror is in triode, the stage swings 1.0 V at the slow end, the clamp buffer's tail and fold sources are out of saturation at every corner, and the converter's pair has too little drain margin.
     - high
     - The bias core's mirror uses 16/4 um units (W/L 8) and its follower W/L 16. A diode-connected 12/0.15 um low-threshold nfet from vdd to each stage output holds the swing at the slow end within the switch pair's headroom. The clamp buffer has its own fold, cascode and tail biases, the converter's diode loads and mirrors are 2 um wide, the window monitor's bias diode and sources are 24/1 um at about two thirds of its old current, and the interpolator's mixer pairs are low-threshold devices. The ``headroom`` bench reads every named device at the loop's bias with ``vctl`` swept from ``vlo`` to ``vhi``, at the corner and at 1.71 V at -40 and 125 C.
     - Project row ``headroom``: 65.2, 56.9 and 57.2 mV at tt, ss and ff (CI of commit ae52518, schematic), against -266.2, -304.7 and -254.2 mV on the circuits of commit a65dcc6. The planted fault ``tap_buf_tail_copy`` takes the tap buffer from 222.5 to -201.4 mV at tt (commit a65dcc6), and CI's faults check of commit ae52518 found it. The pump's mirrors leave saturation at the current peaks of the pumping time, which a DC point does not see, and stand in ``signoff/pending`` (pump-mirror-headroom).
   * - DR-31
     - Phase spacing is 30.57 ps worst of 16 against 10, because load offsets move each stage's duty cycle, the moves add along the line, and the detector nulls one crossing of tap 4.
     - high
     - Planned: each stage holds its duty cycle by a slow offset cancellation, untrimmed, while the detector keeps nulling the falling crossing of tap 4. The first design (100 kohm averaging, a 16/2.5 um sense pair integrating on 0.25 pF, a 3/0.5 um correction pair on 16 uA, about 95 ns) met the row, but it left a slow tail in the closed loop's settling, and it was taken out again. The second attempt started the loop's reference balanced, and the tail stayed: a delay slew moves every tap's duty cycle, and the cancellers integrate it. The third nulled each stage's own share, and missed the row as the residuals added along the line. Not fixed in this release; the mismatch bench prints each tap's duty cycle beside the eight spacings.
     - Attempt 1: 3.99 ps worst of 16 on the stage of commit 6004210 (``signoff sim signoff/aarphi.toml mismatch --samples 16``, commit f05c764) and 7.10 ps worst of 15 on the repaired stage (commit eea16e1), with 3.13 and 5.96 ps at ss and ff over 4 samples. With it the loop overshot by 6.6% at ``ss_cold`` and found no gain at ff and 600 MHz (commit eea16e1, failure note on the canceller's start in the closed loop). Attempt 2 (the first canceller with the loop's reference started balanced): overshoot 7.2% and model error 36.6% at ``ss_cold``, 800 MHz, and a gain fitted on the tail at ff and 600 MHz (``signoff sim signoff/aarphi.toml loop``, all corners at 600 and 800 MHz, and the crossing configuration's loop, on commit 6d5111d with the change applied). Attempt 3 (each stage nulls its own share): 11.15 ps worst of 16, 2 samples over 10 ps (``signoff sim signoff/aarphi.toml mismatch --samples 16``, same commit with that change applied), and the loop found no bandwidth at ff and 600 MHz. Without a canceller the row reads 27.0 ps worst of 16, 9 samples over 10 ps (CI of commit ae52518), and stands in ``signoff/pending`` after the three attempts (failure notes on the canceller's start in the closed loop and on the canceller that nulls its own stage's share).
   * - DR-32
     - With ``PCLK_FREQ`` at 16 (an APB clock near 1 MHz) calibration at 600 and 850 MHz never ends, because the window of ``PCLK_FREQ`` / 8 APB cycles is shorter than the range compare and each window restarts it. The driver accepts 1 MHz, where the field's rounding alone (3.1%) takes the whole 3% guard.
     - high
     - A compare starts only once the last one has ended, and the driver refuses an APB clock under 8 MHz, where the window of 16 APB cycles holds the compare and the guard still covers an APB clock 1% off, the field's rounding and the count's quantization.
     - Logic bench cases ``lowest_pclk`` (the lowest clock that the driver takes, 600 and 800 MHz with the APB clock 1% fast and 1% slow, 550 and 850 MHz), ``short_window`` (``PCLK_FREQ`` of 16 written directly at 1 MHz) and ``pclk_tolerance`` (50 MHz, 1% either way), ``make bringup``, commit 321f4ea. With the RTL and driver of commit 6b0dc61 ``lowest_pclk`` and ``short_window`` fail (driver time-out with reason 0, ``CAL_BUSY`` still set after 62 us at 1 MHz) and ``pclk_tolerance`` passes.
   * - DR-33
     - At 700 MHz with the tap flops forced to 010 once the sequencer enters Track, about 1 us before the range verdict, ``dll_calibrate`` returns success with ``STATUS`` 0xc14 (``CAL_DONE`` and ``FALSE_LOCK`` set, ``LOCKED`` clear).
     - high
     - With an in-range verdict and the sequencer in Track, the register block sets ``CAL_DONE`` only with the line locked and no false lock, and otherwise fails with ``NO_LOCK`` and parks the line. The driver also requires ``LOCKED``.
     - Logic bench case ``lock_lost_before_verdict`` and the driver's tests, ``make bringup``, commit 321f4ea. With the RTL and driver of commit 6b0dc61 the case fails with the driver's success and ``STATUS`` 0xc14.
   * - DR-34
     - A write of 0x3 to offset 0x02 raises ``pslverr``, yet ``CTRL`` reads back 0x3 and a calibration starts, because writes decode ``paddr[7:2]`` alone.
     - medium
     - A write lands only at a mapped, word-aligned offset, so an access that raises ``pslverr`` changes nothing.
     - Logic bench case ``unaligned_write`` (unaligned writes to every register and an unmapped write), ``make bringup``, commit 321f4ea. With the RTL of commit 6b0dc61 it fails, ``CTRL`` reading 0x1 and ``STATUS`` 0xb02 after the writes.
   * - DR-35
     - The model put all of a cycle's pump charge on ``vctl`` before the next sample, while most of it reaches the line one to three compared edges later. With the late-charge shares a loop gain of 0.161 has its -3 dB point at 28.8 MHz at 780 MHz, where the model's reading gave 22.5 MHz.
     - high
     - The fit measures the late-charge shares of every pump run with ``late_shares`` of ``model/sampled.py``, the library that the loop bench shares. The model's step lets the line see each cycle's charge in those shares, and ``bandwidth_mhz`` is the -3 dB point of a G(z)/(z - 1 + a G(z)) with the gain and the shares at each lock point. The single-pole carry-over is gone.
     - ``make test``: model tests ``the model's loop with late charge runs as the sampled loop`` and ``a gain of 0.161 with the tt shares at 780 MHz has its -3 dB point at 28.8 MHz``, which fail on the model of commit 6b0dc61 (21.85 MHz). Model row ``loop_bandwidth``: 54.44 MHz at tt (``make model CORNER=tt``, commit 45660f6), 30.73 MHz at ss and 39.00 MHz at ff (``make model CORNER=C``, commit 44d818b), the model fitted to the schematic. At tt the highest point is band 1 at 780 MHz, searched at 125 C and locked at -40 C, gain 0.242 with shares 0.114, 0.590, 0.217, 0.059, 0.016 and 0.004; the gain and bandwidth taken by hand from the parameter file were 0.241 and 54.2 MHz. tt misses the row and stands in ``signoff/pending`` (design failure note on the model's bandwidth with late charge).
   * - DR-36
     - The false-lock and preset cases could not fail. Lock was judged on the folded error, so a lock at three half periods counted as good, and the line table stopped at ``vhi`` and was held there, so over 16 presets, 8 bands, 600 to 800 MHz and three temperatures the largest model delay was 0.739 of a period at tt.
     - high
     - The model cases judge lock on the unfolded delay against half a period (``unfolded_error_s``), and the line staircase at the corner's temperature, where the presets start, runs four levels past ``vhi`` toward VDD. Its table ends where the line stops passing the clock or stops slowing.
     - ``make test``: model tests ``the loop locks at three half periods`` and ``the unfolded error reads a period there`` on a line table that reaches past a period, and test ``model-8a`` of the fit's levels past ``vhi``. The second and the third fail on commit 6b0dc61, whose model has only the folded error and whose fit stops at ``vhi``. With the table past ``vhi`` the largest model delay over the same presets, bands, frequencies and temperatures is 0.777 of a period at tt (band 5, 800 MHz, 1.68 V), 0.776 at ss and 0.748 at ff. At tt the delay grows by less than 0.01 of a period from 1.40 V to 1.67 V, where the PMOS loads are off, and bands 6 and 7 at 800 MHz stop passing the clock between 1.03 and 1.18 V, so no preset reaches a period in the model. Rows ``false_lock`` (0) and ``preset_locks`` (16) hold at tt, ss and ff (``make model CORNER=C``, commits 45660f6 and 44d818b, model fitted to the schematic).
   * - DR-37
     - The carry-over fit returned 0 without a word when the carry-over was 0.65 or more, or flat after its first cycle, and the same cut kept an unsettled last cycle as a level's settled charge.
     - medium
     - A pump level settles when it closes in geometrically by at most 0.8 a cycle or when its last step is within 2% of the run's largest charge. Any other level stops the fit, naming the run, the level and the step. The late-charge shares replace the carry-over, and a run that gives no shares stops the fit with the reason. Each level settles without its last cycle, which holds the next level's first tap edge (design failure note on a pump level's last cycle).
     - ``make test``: model tests ``a level closing in by 0.7 a cycle settles at its limit``, ``charge a whole cycle late is found as the second share``, ``a level closing in by 0.9 a cycle stops the fit`` and ``a run without shares stops the fit, naming the run``, which fail on commit 6b0dc61. The model bench fitted every pump level and every pump run's shares at tt, ss and ff (``make model CORNER=C``).
   * - DR-38
     - The model and the transistors are each judged from their own start, and the model's first error is never compared with the transistors'. At ss the transistor loop starts at -112.9 ps from ``vlo``.
     - high
     - ``model_error_pct`` keeps the specification's settling-time comparison within 20%, with both times counted from the first cycle that each loop produced and both loops started from the same preset. The bench prints ``model_start_pct``, the distance between the two first errors in % of the transistors' step, and project row ``model_start_pct`` holds it to at most 5% at 800 MHz.
     - Loop at 800 MHz with the model of DR-35: ``model_error_pct`` 4.1, 4.3 and 2.4% and ``model_start_pct`` 1.0, 0.2 and 1.1% at tt, ss and ff (``signoff sim signoff/aarphi.toml loop --corner C --at fin=800e6``, commit 9415bbd at tt and f90d4e9 at ss and ff, schematic and model). With the model that put each cycle's charge on ``vctl`` before the next sample they were 12.2, 9.4 and 6.3% (commit 14044f0).
   * - DR-39
     - The pump table and the loop capacitance were fitted at the corner's temperature and used at every temperature. At tt the bandwidth row's worst point was a lock at -40 C that used the 27 C pump.
     - medium
     - The window run takes the loop capacitance at each temperature. The fit's pump runs at the line table's other temperatures hold five levels within 25 ps of lock at both frequencies and at their own window edges, which give the gain, the lock point and the shares there. The model interpolates both linearly in temperature, as it does the line.
     - ``make test``: model test ``the correction at -40 C uses that temperature's pump and capacitance``, which fails on commit 6b0dc61. At tt the pump's small-signal gain at 800 MHz is 0.242, 0.191 and 0.123 mV a cycle per ps at -40, 27 and 125 C, and the loop capacitance 3.630, 3.634 and 3.647 pF (``make model CORNER=tt``, commit 45660f6, schematic). The model bench's CPU time at tt rose from about 10.2 to 12.3 to 13.0 minutes (see the README's CI time).
   * - DR-40
     - On a fresh clone ``make loop``, the README's first command, stopped after 33 s because every row read "there is no file build/layout/dl_stage.pex.spice". No make target depended on the layout, and CI hid it because ``.ci/run`` ran ``make layout`` first.
     - high
     - Every bench target depends on the extraction files of the line stage and its bias, and a grouped file rule draws and extracts both cells when a layout source is newer. ``make loop`` and ``make test`` on a fresh clone do all the set-up.
     - ``make test``: ``tests/test_make.tcl`` reads every Makefile target whose recipe runs a bench and checks that ``make -n -B TARGET`` lists ``signoff extract`` before the bench. On the Makefile of commit 2043931 it fails for all 21 bench targets (commit 1d741b1). The fresh-clone runs are in the README's CI section.
   * - DR-41
     - The static error row adds the worst detector offset of 16 seeds to the nominal loop, but no static-error run draws the line's mismatch. The detector nulls the falling crossing of tap 4, so the rising crossing of the 180 degree tap carries tap 4's whole duty error, 30.5 ps worst of 16 at tt by the review's reading.
     - high
     - Open. The mismatch bench prints the 180 degree tap's error on both crossings for each sample (``static_rise_error_ps``, ``static_fall_error_ps`` and their worst, ``static_worst_error_ps``), with tap 0 standing for the reference. The row does not count the line's mismatch yet. Its counting changes with the detector on both edges (DR-42), which the next analog work order brings, because a row once met fails CI when missed.
     - ``signoff sim signoff/aarphi.toml mismatch --samples 16`` at tt, commit ba77d49: rising crossing 30.79 ps worst (sample 5, the only sample over 25 ps, sigma 11.9 ps), falling crossing within 4.62 ps (sigma 2.33 ps), checked against ngspice's own ``meas`` of the crossings. ``make test``: 12 tests of ``measure::half_period_errors``. Failure note on the static error under the line's mismatch.
   * - DR-42
     - Area does not fix the spacing: the switch pair and the pfet loads give nearly all of the line's duty error, and loads at four times the area gave 19.87 ps worst with a fast stage over its limit at ss.
     - high
     - Open. The plan answers with a detector that samples on both clock edges and, with it, attempt 1's stage canceller. Both belong to the next analog work order, and the circuits are unchanged here.
     - Row ``phase_spacing`` reads 28.32 ps worst of 16 at tt (``signoff sim signoff/aarphi.toml mismatch --samples 16``, commit ba77d49) and stands in ``signoff/pending`` with its three recorded attempts (DR-31).
   * - DR-43
     - A transistor loop at tt, -40 C, 750 MHz in band 2, the band that the search picks at 125 C, has a bandwidth of about 47 MHz against 40. The model read 41.47 MHz there, because its line table away from the corner's temperature had five levels 150 mV apart.
     - high
     - Open. The plan gives the model's line table the corner's density at every temperature, with a refit of ``tests/cases/model_tt.json``, and the loop bench a mode that searches the band at one temperature and runs the loop at another, judged by a project row at the model's worst drifted lock point. Neither has landed in this release, and both stand in ``signoff/pending`` (``line-table-density`` and ``loop-drift``). The bandwidth itself waits for a pump whose gain is flat over temperature (analog work order).
     - Model row ``loop_bandwidth``: 41.47 MHz at tt, band 2 at 750 MHz searched at 125 C and locked at -40 C (CI of commit 59de694), in ``signoff/pending``. No transistor loop at that point is run by the project yet.
   * - DR-44
     - The drift cases (a band searched at one temperature extreme and held across a drift to the other) hold 3 of 6 at tt and 4 of 6 at ff, and were a pending item with no row.
     - high
     - Open. Project row ``drift_cases_held`` judges the model's drift cases at every corner against 6 of 6 and stays in ``signoff/pending`` until the PTAT window lands after the detector on both edges.
     - Row ``drift_cases_held``: 3 of 6 at tt on ``tests/cases/model_tt.json`` (model cases of the logic bench, commit 83a2eb8), and 3, 5 and 4 at tt, ss and ff in the model cases of CI of commit 59de694, in ``signoff/pending``.
   * - DR-45
     - The register block judged done or fail on a status word crossed up to about 170 ns before the range verdict. Taps forced to the harmonic pattern 100 to 140 ns before the verdict ended with ``CAL_DONE`` and ``FALSE_LOCK`` and the line not parked, and 0 to 60 ns before it the driver returned success.
     - high
     - The sequencer decides done or fail from its own lock and false-lock state on the cycle the verdict arrives, and parks the line on every failure. The detection latency that remains is given in the register map.
     - Logic bench case ``lock_lost_sweep`` forces the taps at steps over the last 300 ns before the verdict and requires each run to end either done and held or failed with ``NO_LOCK`` and parked (``signoff sim signoff/aarphi.toml logic``, commit dc0f489: 27 cases, no failures). Failure note on the stale status word.
   * - DR-46
     - Lock time from reset release was 7.88 us at 8 MHz, the lowest APB clock that the driver accepted, against 4 us, while the row was judged at 50 MHz only. The bias wait and the range compare counted APB cycles.
     - high
     - The bias wait is timed from ``PCLK_FREQ`` (320 ns at every APB clock), the range limits are divided once per ``PCLK_FREQ`` write and the verdict falls on the window's last edge, and the driver's lowest APB clock rises to 12 MHz, as the register map states. Row ``lock_time`` takes the worst of the lowest and the highest accepted APB clock, and the loop's own lock time is printed beside it.
     - Model cases on ``tests/cases/model_tt.json`` (commit 83a2eb8): ``lock_time_lowest_pclk_us`` 3.50 at 12 MHz, ``lock_time_highest_pclk_us`` 2.52 at 100 MHz, ``loop_lock_time_us`` 0.45 with the 32 lock-count cycles. Logic test ``range_limits_test.sv``. Failure note on the lock time at a slow APB clock.
   * - DR-47
     - A reference lost for 1 us while locked and then restored left ``CAL_DONE`` and ``CAL_FAIL`` with ``NO_REF`` set together, with ``REF_PRESENT`` set.
     - medium
     - A lost reference clears ``CAL_DONE``.
     - Logic bench case ``reference_restored``: the loss, the restore and a new calibration (commit dc0f489). Failure note on the lost reference.
   * - DR-48
     - ``dll_ref_present`` returned -1 for a bad bus, which C reads as true, and only two functions were tried with a null bus.
     - low
     - ``dll_ref_present(bus, &present)`` returns a status and writes the answer through the pointer. The driver also accepts APB clocks only up to 100 MHz, the clock that the flow will close.
     - Driver tests (51, ``make test``), with every function tried on a null bus and a null pointer, and logic bench case ``highest_pclk``.
   * - DR-50
     - The reference reaches the tap flops 150 ps late through unmatched loads, so ``harm0`` rises in every lock at 800 MHz.
     - high
     - Equal loads on each buffer, converter and request.
     - Rows ``detector_clear``, ``lock_flags_clear`` and ``lock_flags_clear_600``.

Extraction of the line stage and bias
-------------------------------------

The line stage and its bias are drawn (``make layout``), and every bench simulates them as their capacitance-only extraction. The stage's delay on the stage bench, driven by two line stages and loaded as in the line, is given below on the schematic without the former 8 fF wire estimate and on the extraction. Schematic: ``signoff sim signoff/dl_drawn.toml stage bias --corner tt,ss,ff --schematic``, circuits of commit 4100f21. Extraction: CI of commit 59de694 (``signoff run signoff/dl_drawn.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0, 1.25 V gate-source, 800 MHz: schematic, extraction (ps)
     - Band 7, 0.9 V gate-source, 600 MHz: schematic, extraction (ps)
     - Bias start after the supply ramp: schematic, extraction (ns)
   * - tt
     - 78.06, 89.02 (+14.0%)
     - 256.21, 264.00 (+3.0%)
     - 172.8, 316.6
   * - ss
     - 101.86, 115.13 (+13.0%)
     - 284.38, 291.24 (+2.4%)
     - 12.2, 302.8
   * - ff
     - 56.70, 67.02 (+18.2%)
     - 215.27, 224.62 (+4.3%)
     - 121.9, 229.9

Each output of the drawn stage carries 38.8 fF to every other net, against the 8 fF estimate, and the fastest band loses more than the slowest because that load is a larger share of its capacitance (failure note on the drawn outputs' load). The line's fastest band at ss reaches 943.8 MHz at the probe voltage with the skew, against 1023.3 MHz on the schematic with the estimate (CI of commit ae52518), and the slowest band at ff reaches 531.0 MHz against 561.0 MHz (CI of commit 59de694, bench ``line``).

The loop's correction per cycle (loop gain) and its bandwidth, before the extraction (schematic, CI of commit ae52518) and after it (CI of commit 59de694):

.. list-table::
   :header-rows: 1

   * - Corner and frequency
     - Loop gain, schematic then extraction
     - Bandwidth, schematic then extraction (MHz)
     - Band at lock, schematic then extraction
   * - tt, 800 MHz
     - 0.098, 0.088
     - 15.9, 13.8
     - 3, 3
   * - tt, 600 MHz
     - 0.094, 0.098
     - 10.7, 11.2
     - not recorded, 6
   * - ss, 800 MHz
     - 0.053, 0.063
     - 7.8, 9.5
     - 1, 0
   * - ss, 600 MHz
     - 0.071, 0.072
     - 8.0, 8.1
     - not recorded, 3
   * - ff, 800 MHz
     - 0.102, 0.114
     - 15.9, 18.3
     - 7, 6
   * - ff, 600 MHz
     - 0.192, 0.178
     - 25.6, 22.9
     - not recorded, 7

The schematic's bands at 600 MHz were not kept from that run. The gain moves by -0.014 to +0.012 and the bandwidth by -2.7 to +2.4 MHz. At ss and 800 MHz the extracted line needs band 0, one band faster than the schematic's, and locks 30 mV inside ``vhi``; at ff it needs band 6 where the schematic used band 7. Overshoot stays 0 and the model's settling agrees within 3.3 to 5.4% at 800 MHz. The loops at the four crossings were not run again on the extraction.
