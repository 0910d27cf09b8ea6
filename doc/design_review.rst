Design review
=============

The plan of aarphi was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults that they could show. A second review of the plan added DR-11 to DR-16. Every case below is kept with the run that covers it. Where that run belongs to a part that is not built yet, it is named as planned and the case stands in ``signoff/pending``.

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
     - ``loop`` prints ``correction_per_cycle`` from the settling with the 3 pF ``loop_cap``: 0.135 at tt, 0.046 at ss and 0.208 at ff (CI's sign-off run of commit a69abdc, schematic). The ss and ff figures lie just outside the planned 0.05 to 0.2 and are listed in ``signoff/pending``. Row ``loop_bandwidth`` needs the model (planned, pending).
   * - DR-3
     - Calibration locks below the control window when ``ctl_reset`` pulls ``vctl`` to ground, where the pump is unbalanced.
     - high
     - ``ctl_reset`` clamps ``vctl`` to ``vlo``, the window's lower edge, and lock requires ``vctl`` inside the window.
     - ``loop`` prints ``vctl_lock_v`` with ``vlo_v`` and ``vhi_v``, and ``locked`` requires the window: 0.723 V in 0.490 to 0.919 V at tt, 0.705 V in 0.447 to 0.860 V at ss, 0.807 V in 0.553 to 0.991 V at ff (CI's sign-off run of commit a69abdc, schematic). The pump bench prints its compliance window, 0.22 to 1.22 V at tt (``make pump``).
   * - DR-4
     - The lock detector cannot see a railed loop, and three probes cannot tell nine outcomes apart.
     - high
     - ``vctl_mon`` flags ``vctl`` at either window edge and gates ``LOCKED``. The search uses four probes.
     - ``vctl_mon`` is built. Detector rows run on the tap flops. Logic cases for a railed manual band, an input above and below the range, and rows ``false_lock`` and ``preset_locks``, are planned and pending.
   * - DR-5
     - A short flop timed from the reference's falling edge loses its skew to duty-cycle error.
     - medium
     - The short flop samples the inverted tap 4, held back by the skew, on the reference's rising edge.
     - detector bench, lock cases at 45% and 55% reference duty cycle, counted in ``false_flags``: 0 at tt, ss and ff, with a skew of 61.6, 72.2 and 49.7 ps (CI's sign-off run of commit a69abdc, schematic).
   * - DR-6
     - A missing reference freezes calibration and leaves ``LOCKED`` set.
     - high
     - Sticky request with a synchronised acknowledge, and a reference monitor on the APB clock.
     - Logic bench cases (planned, pending).
   * - DR-7
     - The interpolator code tears across clocks and makes a runt pulse.
     - medium
     - Held register with a toggle handshake, and the code steps one LSB a logic cycle.
     - Logic bench case (planned, pending). The pi bench prints the ``tx_clk`` pulse width.
   * - DR-8
     - Unequal tap loads make the tap 3 to tap 4 spacing short, and a mux pair that loads more when selected moves the spacings with the code.
     - medium
     - A dummy stage after S4, dummy mux pairs on tap 0, and mux inputs whose load does not depend on selection.
     - line bench prints the nominal spacings: worst error 2.81 ps at tt, 2.80 ps at ss, 2.63 ps at ff (CI's sign-off run of commit a69abdc, schematic). The pi bench's mux input capacitance is 5.583 fF selected against 5.555 fF idle at tt. Row ``phase_spacing`` needs the mismatch bench (planned, pending).
   * - DR-9
     - A ripple bench without the loop capacitor passes all the ripple to the PMOS gates.
     - medium
     - The ripple bench carries ``loop_cap`` to VDD and the pump's output in its hold state.
     - Row ``supply_ripple`` (ripple bench planned, pending).
   * - DR-10
     - CI time counted the mismatch run at three corners and left out the drawn line.
     - medium
     - The mismatch run is counted once, and the analog configuration adds about 25 CPU-minutes.
     - CI wall time in each closing note. The clean-clone CI run of commit a69abdc took 24 minutes (1443 s) on 8 cores, without the mismatch run and the drawn line, which are not built yet.
   * - DR-11
     - A band chosen at one temperature can lose lock as the chip drifts to the other extreme, because the resistor and the PMOS loads move the delay by more than the window has left.
     - high
     - The line bench reports the delay drift from -40 C to 125 C at a fixed ``vctl``. The search will probe at an inner ``vctl`` that reserves the drift both ways, with model cases that calibrate at one extreme and drift to the other.
     - line bench at tt: band 4 moves by 71.7 ps (10.3%) from -40 C to 125 C, 15% of that band's tuning range (CI's sign-off run of commit a69abdc, schematic). Model drift cases (planned, pending).
   * - DR-12
     - The sampling clock's delay lowers the detector's gain and gives a second zero crossing at twice the clock delay, so the sign can reverse inside the search's range.
     - high
     - Both sampled signals pass through matched CML buffers inside ``spd``, so they cross near the sampling edge, and the remaining clock delay is bounded.
     - sampler bench, project rows ``sampler_sign`` and ``sampler_clock_delay`` (at most 50 ps): sign correct at every corner, remaining clock delay 17.4, 42.5 and 24.2 ps at tt, ss and ff (CI's sign-off run of commit a69abdc, schematic).
   * - DR-13
     - The loop bench uses nominal devices, so the static error misses the sampler, transconductor and tap-buffer offsets that dominate its budget.
     - high
     - A short fixed-seed mismatch run of the tap buffers, samplers and transconductor, whose worst timing offset is added to the loop's static error before both rows are judged.
     - Mismatch run (planned, pending).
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
     - Logic bench case (planned, pending).
