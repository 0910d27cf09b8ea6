# Control logic and registers

The control logic in `rtl/` brings the loop up and keeps watch on it. It runs on two clocks. The APB clock (`pclk`) runs the register block and the reference monitor, so you can read status even when the reference is missing. The logic clock (`clk_logic`, the reference divided by 8) runs the start-up sequencer, the band search, the lock detector and the interpolator code stepper. These are the only signals that cross between the two clocks:

| Signal | From | Through |
|---|---|---|
| settings (`CTRL`, `BAND`, `PHASE`, `LOCK_CFG`, the request and the range abort) | `pclk` | held word with a toggle handshake |
| sequencer's acknowledge, phase and band | `clk_logic` | held word with a toggle handshake |
| count of the logic clock | `clk_logic` | Gray code into a two-flop synchroniser |
| in-range verdict | `pclk` | two-flop synchroniser |
| sequencer's finished, lock and false-lock flags | `clk_logic` | two-flop synchronisers |
| sequencer's reason and lost lock | `clk_logic` | held word, read once the finished flag is through |
| resets of the logic clock domain (`presetn` with the reference's presence, and with `div_rst_n`) | `pclk` | reset synchronisers |

`presetn` resets both clock domains. It is asserted asynchronously and released synchronously in each domain, and the register block takes bus cycles from the third rising edge of `pclk` after `presetn` rises. The logic clock domain is also held in reset while the reference is missing, so it starts cleanly when the reference comes back.

## Bring-up

The C driver in `sw/` does every step below through two register access functions that your platform supplies (`read32` and `write32`, by byte offset). Build it with `make -C sw`, which also builds and runs its tests with `make -C sw test`.

1. Call `dll_enable(bus, pclk_hz)`. It writes the APB clock's frequency to `PCLK_FREQ` and sets `EN`, which turns the bias on. The divider is released 320 ns later, timed from `PCLK_FREQ`. The APB clock must lie between 12 MHz (`DLL_PCLK_HZ_MIN`) and 100 MHz (`DLL_PCLK_HZ_MAX`), for the reasons given under APB clock.
2. Call `dll_calibrate(bus, max_polls, &reason)`. It writes `CAL_START` and polls `STATUS` until `CAL_BUSY` clears, at most `max_polls` times. It returns `DLL_OK` only when both `CAL_DONE` and `LOCKED` are set, `DLL_ERR_FAIL` with the reason code when calibration failed, and `DLL_ERR_TIMEOUT` when the poll count ran out (with the reason read at the last poll, such as `NO_REF`). If `CAL_DONE` is set but `LOCKED` is clear, because the line left lock after the calibration, it returns `DLL_ERR_FAIL` with `NO_LOCK`.
3. Call `dll_set_phase(bus, code)` to move the transmit clock. The code steps to its new value one LSB a logic cycle.

You can write `CAL_START` before the reference starts. The request waits, `STATUS` shows `CAL_FAIL` with `NO_REF` meanwhile, and the calibration runs as soon as the reference appears. Its own result then replaces the `NO_REF` failure.

| Function | Does | Refuses, writing nothing |
|---|---|---|
| `dll_enable(bus, pclk_hz)` | writes `PCLK_FREQ` and sets `EN` | an APB clock under 12 MHz or over 100 MHz |
| `dll_disable(bus)` | clears `EN` | |
| `dll_calibrate(bus, max_polls, &reason)` | writes `CAL_START` and polls `CAL_BUSY` | `max_polls` of 0, no `reason` pointer |
| `dll_set_phase(bus, code)` | writes `PHASE` | a code above 63 |
| `dll_set_manual_band(bus, band)` | writes `BAND` and sets `MANUAL_BAND` | a band above 7 |
| `dll_clear_manual_band(bus)` | clears `MANUAL_BAND` | |
| `dll_read_status(bus, &status)` | reads and decodes `STATUS` | no `status` pointer |
| `dll_ref_present(bus, &present)` | reads `REF_PRESENT` into `present` (1 or 0) | no `present` pointer |

Every function returns `DLL_OK` or a negative error code, and refuses a missing bus or access function with `DLL_ERR_ARG`, making no register access. The driver's tests try each function with no bus, with no `read32` and with no `write32`.

## Calibration

A calibration starts when the sequencer takes a request. The sequencer holds `ctl_reset`, which clamps `vctl` to the probe voltage, and waits `CLAMP_WAIT` logic cycles for the clamp to settle. It then searches the bands with four probes of a binary search over nine outcomes (band 0 to 7, or none). It picks the slowest band whose short flop reads 1 at the probe voltage, which means that the line falls short of half a period by more than the short flop's skew. Each probe switches the band, waits 4 logic cycles for the line to settle and reads the short flop over 8 logic cycles. A probe counts as short when at least 4 of the 8 reads are 1. The sequencer then sets the chosen band, waits 4 logic cycles and releases `ctl_reset`, and the loop climbs to half a period.

The lock detector declares lock after `LOCK_COUNT` logic cycles in a row in which the tap flops read 000, the short flop reads 0 and `vctl` lies inside the window (`at_lo` and `at_hi` both 0). The line flags pass through two-flop synchronisers first. If lock does not come within `SLEW_TIMEOUT` logic cycles of the release, calibration fails with `VHI_TIMEOUT` when `at_hi` is set and with `NO_LOCK` otherwise, and `ctl_reset` is asserted again.

At the same time the reference monitor measures the reference. It counts logic clock cycles over a window of 2 us, timed by the APB clock from `PCLK_FREQ`, and gives its verdict on the edge where the window ends. Calibration fails with `BELOW_RANGE` under 582 MHz and with `ABOVE_RANGE` over 824 MHz. That is the range of 600 to 800 MHz with a guard of 3%. The count is compared with two limits that the monitor divides out once for each value of `PCLK_FREQ`, one quotient bit an APB cycle, so a window that ends within 11 APB cycles of a `PCLK_FREQ` write is skipped and the next one is judged. The band search's own outcomes are second reasons. On a range failure the sequencer asserts `ctl_reset` and the line stays parked.

The sequencer decides how an in-range calibration ends, from its own lock detector. When the in-range verdict reaches it with the line locked and no false lock, calibration ends with `CAL_DONE`. If the verdict comes before lock, the sequencer keeps it and ends done at lock. If the line has left lock by the time the verdict arrives, calibration fails with `NO_LOCK`, `FALSE_LOCK` is set and `ctl_reset` parks the line. Every failure parks the line. `LOCKED` therefore never shows for an input out of range, nor for a calibration that lost lock before its verdict.

The verdict reaches the sequencer one APB cycle and two or three logic cycles after the monitor gives it, and the line flags reach the lock detector two logic cycles after the tap flops. A line that is out of lock at the tap flops when the monitor gives its verdict therefore fails the calibration. A line that leaves lock after that ends the calibration done and is then reported as a false lock: at 700 MHz with a 50 MHz APB clock, `LOCKED` clears 50 to 70 ns and `FALSE_LOCK` rises 90 to 110 ns after the flags change (cases `lock_lost_sweep` and `false_lock_flags`, `signoff sim signoff/aarphi.toml logic --out build/runs/logic`, commit dc0f489). Two or three APB cycles of these times are the crossing back to the APB clock, so they grow at a slower APB clock. `dll_calibrate` can therefore return `DLL_OK` for a line that left lock just before its last poll. Read `STATUS` again when you need the state after that.

The window restarts on every `CAL_START` write and on the edge where the reference appears, so the verdict always belongs to the calibration that was requested. The register block passes an in-range verdict to the sequencer only while it runs that calibration.

### APB clock

The driver takes APB clocks from 12 to 100 MHz. The upper end is the APB clock at which the logic's timing is to be closed. The lower end is set by the lock time, which still counts APB cycles in the accesses, the bias wait, the presence check and the crossings around the 2 us window (see Lock time).

The guard must cover an APB clock up to 1% off the frequency given to `dll_enable`, the rounding of `PCLK_FREQ` to a sixteenth of a MHz, and the count's quantization of 2 cycles (1.3% of the 150 cycles at 600 MHz). Worked out for every value of `PCLK_FREQ` from 192 to 1600, the three together leave at least 0.39% of the guard, the least at 12.44 MHz (`PCLK_FREQ` 199), where the window of 24 APB cycles lasts 1.93 us (`build/venv/bin/python bench/logic/measure.py 192 1600`, commit dc0f489). A `PCLK_FREQ` under 192 written directly still gets a verdict, but the guard may then be too small for the rounding, and the lock time may exceed 4 us.

| APB clock | `PCLK_FREQ` | Window (APB cycles) | Rounding of `PCLK_FREQ` |
|---|---|---|---|
| 12 MHz, lowest that the driver takes | 192 | 24 | at most 0.26% |
| 50 MHz, reset value | 800 | 100 | at most 0.06% |
| 100 MHz, highest that the driver takes | 1600 | 200 | at most 0.03% |

In the logic bench (`signoff sim signoff/aarphi.toml logic --out build/runs/logic`, commit dc0f489) cases `lowest_pclk` and `highest_pclk` find 12 and 100 MHz as the ends that the driver takes. At both, with the APB clock 1% fast, 600 MHz counts 148 cycles against the 145.5 below which it fails, and with it 1% slow, 800 MHz counts 202 against the 206 above which it fails.

### Lock time

The lock time from reset release is set by the frequency window, not by the loop. This is the timeline at 600 MHz around the typical model parameters, with `PCLK_FREQ` and then `EN` with `CAL_START` written as soon as the register block leaves reset, as the model bench's preset cases do. It comes from a cocotb module outside the project that logs the signals of that set-up (commit dc0f489).

| Step | Ends at, 12 MHz APB clock | Ends at, 100 MHz APB clock |
|---|---|---|
| register block leaves reset, `PCLK_FREQ` and `EN` with `CAL_START` written | 0.50 us | 0.06 us |
| bias wait of 320 ns, divider released | 0.83 us | 0.38 us |
| reference present, window started | 1.08 us | 0.44 us |
| sequencer takes the request | 1.38 us | 0.57 us |
| clamp wait and four probes, `ctl_reset` released | 2.46 us | 1.65 us |
| loop's climb and 32 clean logic cycles | 2.91 us | 2.10 us |
| window ends with the range verdict | 3.08 us | 2.44 us |
| verdict reaches the sequencer, calibration done | 3.21 us | 2.49 us |
| `CAL_DONE` and `LOCKED` | 3.42 us | 2.51 us |

The row `lock_time` (at most 4 us) is judged on the model bench's preset cases, which release reset from 16 control voltages at 600, 700 and 800 MHz, at the lowest and the highest APB clock that the driver takes. Around the typical model parameters (`build/venv/bin/python bench/logic/run.py model --params tests/cases/model_tt.json`, commit 83a2eb8) they give:

| Figure | Value |
|---|---|
| `lock_time_lowest_pclk_us`, worst at 12 MHz | 3.50 us |
| `lock_time_highest_pclk_us`, worst at 100 MHz | 2.52 us |
| `loop_lock_time_us`, release of `ctl_reset` to the lock detector's lock | 0.45 us |

With `PCLK_FREQ` written for 8 MHz, `LOCKED` rises at 4.00 us in the timeline above, and for 10 MHz at 3.70 us, which is why the driver refuses APB clocks under 12 MHz. The driver's own bring-up makes two reads and three writes where the preset cases make two writes, which adds about 0.25 us at 12 MHz.

## Interpolator code

The code written to `PHASE` crosses to the logic clock as a held word. The stepper then moves the interpolator one LSB a logic cycle the short way round towards it (upwards when the two ways are equal), so a write never tears the code. Code c selects phase k = c / 8 with weight s = c mod 8, as the section Interpolator phases of the block interfaces describes. A mux select changes only while its mux carries no current, both before and after the change. At each phase boundary the stepper therefore spends one extra logic cycle, in which only the select moves.

## Faults and special cases

| Case | What you see |
|---|---|
| no reference | `REF_PRESENT` clear, `CAL_FAIL` with `NO_REF` while `EN` is set and `LOCKED` clear. A request waits with `CAL_BUSY` set. |
| reference lost after lock | Within 40 APB cycles `REF_PRESENT`, `CAL_DONE` and `LOCKED` clear and `CAL_FAIL` is set with `NO_REF`. The logic clock domain is held in reset with the line parked. |
| reference back after a loss | `REF_PRESENT` set, `CAL_FAIL` with `NO_REF` and the line parked until you write `CAL_START`. The new calibration then runs as usual. |
| line leaves lock (taps not 000, short flop set, or `vctl` at a window edge for two logic cycles) after `CAL_DONE` | `FALSE_LOCK` set and `LOCKED` clear. `LOCKED` comes back after `LOCK_COUNT` clean cycles, and `FALSE_LOCK` stays until the next `CAL_START`. |
| line leaves lock before the range verdict | `CAL_FAIL` with `NO_LOCK` and `FALSE_LOCK` set, `CAL_DONE` and `LOCKED` clear, and the line parked with `ctl_reset` |
| `CAL_START` written while locked | at once `CAL_BUSY` set and `CAL_DONE`, `CAL_FAIL`, `FALSE_LOCK` and `LOCKED` clear |
| manual band that cannot reach half a period | `CAL_FAIL` with `VHI_TIMEOUT` or `NO_LOCK`, never `LOCKED`, because a railed `vctl` keeps the lock detector from counting |
| `HOLD` set | The line is parked with `ctl_reset`, a running calibration ends with neither `CAL_DONE` nor `CAL_FAIL`, and requests wait. |
| `EN` cleared | The bias is off, the divider and the logic clock domain are in reset, and a running calibration ends with no result. |

## Registers

Every register is 32 bits wide at a word-aligned byte offset. The block answers with no wait states (`pready` is tied high) and registers its read data in the setup phase. An access to an unmapped or unaligned offset sets `pslverr`, reads 0 and changes nothing. Writes to read-only fields are ignored.

| Offset | Register | Contents |
|---|---|---|
| 0x00 | `CTRL` | enable, calibration request, manual band and hold |
| 0x04 | `STATUS` | lock, calibration result and reason, band in use, reference presence |
| 0x08 | `BAND` | manual band |
| 0x0C | `PHASE` | interpolator code |
| 0x10 | `LOCK_CFG` | lock count, slew timeout and clamp wait |
| 0x14 | `ID` | constant |
| 0x18 | `PCLK_FREQ` | APB clock frequency and the last window's count |

### CTRL (0x00)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 0 | `EN` | RW | 0 | bias enable, with the divider released 320 ns after it is set |
| 1 | `CAL_START` | write 1 to request | 0 | requests a calibration and reads 1 until the sequencer takes it (writing 0 does nothing) |
| 2 | `MANUAL_BAND` | RW | 0 | calibrates in the band of `BAND` with no search |
| 3 | `HOLD` | RW | 0 | holds `ctl_reset` asserted and the sequencer idle |
| 31:4 | | RO | 0 | |

### STATUS (0x04)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 0 | `LOCKED` | RO | 0 | the last calibration ended done and the lock detector sees lock now |
| 1 | `CAL_BUSY` | RO | 0 | a request is waiting or a calibration is running |
| 2 | `CAL_DONE` | RO | 0 | the last calibration's frequency was in range and the sequencer found the line locked with no false lock at its verdict, and the reference has not been lost since |
| 3 | `CAL_FAIL` | RO | 0 | the last calibration failed, or the reference is missing while `EN` is set |
| 4 | `FALSE_LOCK` | RO | 0 | the line left lock after it locked in the last calibration |
| 7:5 | `REASON` | RO | 0 | reason for `CAL_FAIL` (table below) |
| 10:8 | `BAND` | RO | 0 | band in use |
| 11 | `REF_PRESENT` | RO | 0 | live presence of the logic clock |
| 31:12 | | RO | 0 | |

| `REASON` | Name | Cause |
|---|---|---|
| 0 | `NONE` | |
| 1 | `NO_REF` | no logic clock edge for 32 APB cycles with `EN` set |
| 2 | `BELOW_RANGE` | reference below 582 MHz |
| 3 | `ABOVE_RANGE` | reference above 824 MHz |
| 4 | `NO_BAND` | no band is short at the probe voltage |
| 5 | `VHI_TIMEOUT` | `vctl` at `vhi` after the slew timeout |
| 6 | `NO_LOCK` | no lock within the slew timeout for another cause, or the line out of lock at the range verdict |

### BAND (0x08)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 2:0 | `MANUAL` | RW | 0 | band used when `MANUAL_BAND` is set (0 is the fastest) |
| 31:3 | | RO | 0 | |

### PHASE (0x0C)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 5:0 | `CODE` | RW | 0 | interpolator code (code 32 is tap 4 alone) |
| 31:6 | | RO | 0 | |

### LOCK_CFG (0x10)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 7:0 | `LOCK_COUNT` | RW | 32 | clean logic cycles in a row that make lock |
| 19:8 | `SLEW_TIMEOUT` | RW | 256 | logic cycles from the release of `ctl_reset` to lock before calibration fails |
| 27:20 | `CLAMP_WAIT` | RW | 32 | logic cycles for the clamp to settle before the first probe |
| 31:28 | | RO | 0 | |

The sequencer reads these fields, `BAND` and `MANUAL_BAND` while it calibrates, so change them only while `CAL_BUSY` is clear.

### ID (0x14)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 31:0 | `ID` | RO | 0x444C4C01 | block identifier |

### PCLK_FREQ (0x18)

| Bits | Field | Access | Reset | Description |
|---|---|---|---|---|
| 11:0 | `FREQ` | RW | 800 | APB clock frequency in sixteenths of a MHz (800 is 50 MHz), which makes the window `FREQ` / 8 APB cycles long (192 to 1600 from the driver) |
| 15:12 | | RO | 0 | |
| 27:16 | `REF_COUNT` | RO | 0 | logic clock cycles in the last window, at most 511 (150 at 600 MHz, 200 at 800 MHz) |
| 31:28 | | RO | 0 | |

## Ports

The logic's top module is `dll_ctrl`, with these ports.

| Port | Direction | Clock | Description |
|---|---|---|---|
| `clk_logic` | in | | reference divided by 8 by the TSPC divider, which may stop |
| `pclk`, `presetn` | in | | APB clock and active-low reset |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | `pclk` | APB request |
| `prdata[31:0]`, `pready`, `pslverr` | out | `pclk` | APB response |
| `harm[2:0]` | in | reference | tap flops on taps 1 to 3 |
| `short_flag` | in | reference | short flop |
| `at_lo`, `at_hi` | in | `clk_logic` | window comparators |
| `en` | out | `pclk` | bias enable |
| `div_rst_n` | out | `pclk` | divider reset |
| `ctl_reset` | out | `clk_logic` | clamps `vctl` to the probe voltage |
| `band[2:0]` | out | `clk_logic` | band of every stage |
| `sel_even[1:0]`, `sel_odd[1:0]`, `weight[7:0]` | out | `clk_logic` | interpolator selects and thermometer weight |

Every output has a defined value in reset (`ctl_reset` high, every other output low).

## Tests

`tclsh bench/logic.tcl` is the logic bench of the sign-off. It runs the driver's tests, the reset test and the cocotb cases, and prints `cases`, `failures`, `below_range_reported`, `above_range_reported`, `reset_unknowns` and `bringup_locked` with each case's own figures. The row `calibration_failure` reads `below_range_reported` (case `below_range_550`) and the project row `calibration_above_range` reads `above_range_reported` (case `above_range_850`). A case that fails is counted in `failures`, and a crash or a missing result stops the bench with a non-zero exit.

The reset test (`tests/logic/reset_test.sv`, on Icarus) holds `presetn` with every input unknown, first with both clocks stopped and then running, releases it with the inputs driven, runs with and without the logic clock, and resets again in operation. It counts every output bit that is unknown at any of its 212 checks and prints `reset_unknowns`.

The cocotb cases run on Icarus with cocotb 2.1.0. The C driver is loaded with ctypes and runs inside a `cocotb.task.bridge` function, and its register accesses are `cocotb.task.resume` coroutines that make APB cycles with the APB master of the package cocotbext-apb (1.1.0), which works with this cocotb release. The harness steps the line model one reference cycle a step and divides it by 8 into `clk_logic`. It drives the tap flops on the reference edge and the window flags from `vctl` on each logic clock edge, and it can stop the reference, change its frequency or force a flag. Run one case with `build/venv/bin/python bench/logic/run.py logic --case NAME`.

| Case | Checks |
|---|---|
| `bringup_600`, `bringup_700`, `bringup_800` | the driver's bring-up ends locked at half a period and holds for 1 us |
| `below_range_550`, `above_range_850` | calibration fails with `BELOW_RANGE` or `ABOVE_RANGE`, `LOCKED` never rises and the line stays parked |
| `no_reference` | the driver times out with `NO_REF`, `REF_PRESENT` and `LOCKED` clear, and `dll_ref_present` gives 0 with `DLL_OK` |
| `reference_lost` | stopping the reference after lock clears `LOCKED` and `CAL_DONE` and sets `CAL_FAIL` with `NO_REF` |
| `reference_restored` | a reference stopped for 1 us after lock and started again leaves `CAL_FAIL` with `NO_REF`, `CAL_DONE` and `LOCKED` clear and the line parked, and a new calibration ends done and locked |
| `late_reference` | `CAL_START` written with no reference, reference started 5 us later, ends locked with `CAL_FAIL` clear |
| `restart_locked` | `CAL_START` while locked sets `CAL_BUSY` and clears the result at once, then locks again |
| `manual_band_rail` | a manual band that rails `vctl` high and one that rails it low both fail, with `LOCKED` never set |
| `reset_mid_search` | `presetn` during the search puts every output at its reset value, and a new bring-up locks |
| `phase_sweep` | 40 `PHASE` writes at random APB cycles, with 31 to 32 and 63 to 0 among them, show no torn setting, no step over one LSB a logic cycle, no select moved under current and no target that was not written |
| `search_outcomes` | a stand-in line short up to each band from none to 7 gives that band, or `NO_BAND`, in 3 or 4 probes |
| `range_edges` | at 50 and 33.33 MHz APB clocks, 595 and 810 MHz pass and 565 and 845 MHz fail with the right reason |
| `pclk_tolerance` | with the driver told 50 MHz and the APB clock 1% fast and 1% slow, 600 and 800 MHz end locked |
| `lowest_pclk`, `highest_pclk` | the lowest and the highest APB clock that the driver takes, each found by bisection on `dll_enable`, lock 600 and 800 MHz with the clock 1% fast and 1% slow and fail 550 and 850 MHz with the right reason |
| `short_window` | `PCLK_FREQ` of 16 written directly with a 1 MHz APB clock, a window of 2 APB cycles, still gives a verdict and locks at 700 MHz |
| `lock_lost_before_verdict` | tap flops forced to 010 as soon as the sequencer has lock, before the range verdict, end with `DLL_ERR_FAIL`, `NO_LOCK` and `FALSE_LOCK`, never `LOCKED`, the line parked, and a clean recalibration locks |
| `lock_lost_sweep` | at 700 MHz with a 50 MHz APB clock, tap flops forced to 010 at 20 ns steps from 300 ns before the range verdict up to the verdict itself, with the sequencer in lock, each end either done and still locked 1 us later with no false lock, or failed with `NO_LOCK`, never `LOCKED` and the line parked |
| `unaligned_write` | unaligned writes to every register and an unmapped write each set `pslverr` and change no register, `EN` or request, and an unaligned read gives 0 |
| `false_lock_flags` | harmonic taps, a short flop and `at_hi` each clear `LOCKED` and raise `FALSE_LOCK` after lock, and a new calibration clears it |
| `register_access` | `ID` reads its constant, an unmapped offset sets `pslverr`, and the driver's bad calls make no access |

`build/venv/bin/python bench/logic/run.py model --params PATH` runs the model bench's cases around a fitted parameter file. It releases reset from 16 control voltages evenly spread from 0 V to the supply, at 600, 700 and 800 MHz, at the lowest and at the highest APB clock that the driver takes, and then calibrates at -40 C, drifts to 125 C and back, and the same from 125 C. It prints these figures:

| Figure | Meaning |
|---|---|
| `lock_time_us` | worst time from reset release to `LOCKED` over both APB clocks, or 8 for a run that never locks |
| `lock_time_lowest_pclk_us`, `lock_time_highest_pclk_us` | the same at each APB clock alone |
| `loop_lock_time_us` | worst time from the release of `ctl_reset` to the lock detector's lock |
| `false_locks` | runs that end with `LOCKED` set away from half a period, or with `FALSE_LOCK` |
| `preset_locks` | the least, over the three frequencies and two APB clocks, of the runs that end locked within a sixteenth of a period of half a period |
| `drift_cases_held` | drift cases, of the 6 in `drift_cases`, that keep `LOCKED` without `FALSE_LOCK` and stay within a sixteenth of a period |

The harness tests (`tests/logic/test_harness.py`) also run `tests/logic/range_limits_test.sv`, which checks the monitor's two range limits for every value of `PCLK_FREQ` against the rule that they stand for.
