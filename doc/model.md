# Phase-domain model

The model in `model/` steps the loop once a reference cycle. The sampler sees the line delay `D` from tap 0 to tap 4 against half a period, folded into one period:

    e[n] = (D(vctl[n]) mod T) - T/2

The sampler and pump then make a charge `q[n] = s_b Q(e[n], vctl[n])`, where `Q` is band 0's charge and `s_b` scales it to band `b`. Part of that charge reaches `vctl` only after the next compared edge has passed the line's stages, so the line sees it one or more cycles late. A share `g_k` of each cycle's charge first acts on the compared edge `k + 1` cycles later, and the shares sum to 1:

    vctl[n+1] = vctl[n] + (g_0 q[n] + g_1 q[n-1] + g_2 q[n-2] + ...) / C

While `ctl_reset` is high the pump is off, the charge still on its way is dropped, and the clamp's current `I(vctl)` moves `vctl` towards its target instead. Near lock the loop's gain is `a = -(dD/dvctl) (dQ/de) / C`, the share of the error that a cycle's whole charge corrects. The loop's response is `a G(z) / (z - 1 + a G(z))` with `G(z) = g_0 + g_1 z^-1 + g_2 z^-2 + ...`, and its bandwidth is the -3 dB point of that response. `model/sampled.py` holds the shares' measurement and the sampled loop's roots, bandwidth and gain fit, which the loop bench uses too.

The tap flops follow from the same delay. Tap k rises `k D / 4` after tap 0, and its flag reads 1 when that edge falls in the second half of the reference period. The short flag does the same for the inverted tap 4 held back by the skew, so it reads 1 when `D < T/2 - skew`. At lock the taps read 000, and at three half periods 010. The window flags `at_lo` and `at_hi` are set when `vctl` is at or past the window monitor's own thresholds, which lie a few millivolts inside `vlo` and `vhi`.

A lock is judged on the unfolded error `D - T/2`, which `Dll` holds as `unfolded_error_s`. The folded error `e` reads zero at three half periods too, so it cannot tell a lock from a harmonic one.

## Parameters

Every parameter comes from block runs at the corner, made by `bench/fit.tcl` and fitted by `model/fit.py`. Tables are held at their ends, never extrapolated. A fit that cannot find a figure stops the bench and names the run and the level.

| Key | Meaning | Block run |
|---|---|---|
| `line` | `D` against `vctl` for each band, temperature and frequency, monotonic cubic in `vctl`, linear in temperature and in period between the tables | line, bias, tap buffers and interpolator inputs, `vctl` stepped every three cycles |
| `pump` | settled charge per cycle against phase error at 600 and 800 MHz, at `vlo` and `vhi` of each temperature of the line table, with each row's late-charge shares `shares` | tap buffers, reference converter and its loads, sampler and pump, `vctl` held, error stepped every six cycles |
| `pump_band_scale` | `s_b`, each band's small-signal charge per cycle over band 0's, one factor a band | the same blocks at 800 MHz and the corner's temperature with `vctl` at mid-window, the error held at -10 ps and at +10 ps for four cycles each in every band |
| `loop_cap`, `loop_cap_f` | all capacitance on `vctl` at mid-window, at each temperature, and its value at the corner's | AC at 1 MHz on the loop capacitor, line, pump and monitor |
| `window`, `vlo_v`, `vhi_v`, `vprobe_v` | window edges and probe voltage against temperature | operating point of `dl_bias` with its loads |
| `clamp`, `clamp_target_v` | clamp current against `vctl` and where it balances | `vctl` ramped over 2 us with `ctl_reset` high and the inputs at rest |
| `clamp_slew_v_per_s` | the slower of the clamp's slews from 0.2 V away (the model uses the current table) | the same ramp |
| `skew`, `skew_s` | short flop skew against temperature | bisection on the short flag, 800 MHz |
| `monitor_lo_v`, `monitor_hi_v` | `vctl` at which `at_lo` and `at_hi` change, moved with the window edges against temperature | `vctl_mon` on a 5 mV staircase across each edge, 100 MHz clock |
| `netlists` | names and SHA-256 of the subcircuits that the block runs read, without comments | the netlist that signoff hands the bench and `analog/top/dl_line.spice` |

The line, pump and capacitance tables cover -40 C, the corner's temperature and 125 C, and the model interpolates each of them linearly in temperature. The pump's charge and shares are also linear in period and, within each temperature, in `vctl` between that temperature's window edges. The clamp, the band scale and the monitor are taken at the corner's temperature.

A pump level settles when its charge closes in geometrically, by a ratio of at most 0.8 a cycle, or when its last step is within 2% of the run's largest charge. Each level's last cycle is left out, because it holds the next level's first tap edge. The shares come from the steps between the levels within 10 ps of lock. A run whose steps disagree on the shares by more than 0.15, or which gives none, stops the fit.

## Using the model

You build the venv with `make venv`. `make model CORNER=ss` runs the block runs, the fit and the model cases at a corner, and prints the figures below. `make model-params` runs the fit at tt and writes `tests/cases/model_tt.json`, the parameter file that the logic bench uses. `make test` checks that the file's `netlists` hash matches the circuits in `analog/`, so you must run `make model-params` again after you change a circuit.

| Figure | Meaning |
|---|---|
| `bandwidth_mhz` | highest loop bandwidth over the bands that the search picks from 600 to 800 MHz, with the search and the lock at every pair of fitted temperatures |
| `correction_min`, `correction_max` | least and greatest loop gain `a` over the same lock points |
| `lock_time_us` (worst of the lowest and highest APB clock that the driver accepts, each printed), `loop_lock_time_us`, `false_locks`, `preset_locks`, `drift_cases_held` | RTL cases from `bench/logic/run.py model` around the fitted parameters |

A lock point whose gain and shares give an unstable loop leaves `bandwidth_mhz` out, with the reason, and the bench exits 1 after the RTL cases.

From Python you load a parameter file with `load_params(path)`, make a `Dll(params, fin_hz, vctl_v, temp_c)`, and call `step(ctl_reset, band)` once a reference cycle. After each step it holds `vctl_v`, `delay_s`, `error_s`, `unfolded_error_s`, `harm`, `short`, `at_lo` and `at_hi`. `set_temperature` and `set_frequency` change the conditions between steps. Set `late_charge` to False to put each cycle's whole charge on `vctl` before the next sample, as `loop.correction` does to find `a`.

`model/settle.py --params P --fin F --band B --vctl V` runs the closed loop from a band and a starting `vctl` and prints `model_settling_ns`, the time after which the error stays within 10% of the initial step, with the start and final error, the lock point and the correction. The loop bench runs it from the transistor loop's preset, and the model's first cycle is that preset.

## Limits

The line is measured in steps of a third of the window at -40 C and 125 C, and of a quarter at the corner's temperature with one more level 40 mV below `vlo`. At the corner's temperature, where the presets start, four more levels run from `vhi` toward VDD, at 0.12, 0.3, 0.55 and 0.85 of the way. A table ends at the last level where the line still passes the clock and slows, and the model holds that delay above it. The staircase reads delays of up to about 1.3 periods, and a level beyond that reads as one where the line has stopped. Dropping every other level of a finer sweep moved the interpolated delay by at most 3 ps, and the delays are within about 2 ps of a run with finer time steps.

At -40 C and 125 C the pump is measured at five levels within 25 ps of lock, which hold the shares, the gain and the lock point, and its charge is held at the 25 ps values for larger errors. The model therefore slews more slowly at those temperatures than the transistors would. The band scale is taken near lock at one frequency, one `vctl` and the corner's temperature, and the model applies it over the whole pump table. The pump's charge turns the wrong way when the line is more than about 0.3 of a period late, as the design failure note on that reversal describes, and the model keeps that.
