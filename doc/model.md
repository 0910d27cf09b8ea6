# Phase-domain model

The model in `model/` steps the loop once a reference cycle. The sampler sees the line delay `D` from tap 0 to tap 4 against half a period, folded into one period:

    e[n] = (D(vctl[n]) mod T) - T/2

The sampler and pump then put a charge `s_b Q(e, vctl)` on the loop capacitance `C`, where `Q` is band 0's charge and `s_b` scales it to band `b`, and a share `p` of the last cycle's charge carries into the next:

    q[n] = p q[n-1] + (1 - p) s_b Q(e[n], vctl[n])
    vctl[n+1] = vctl[n] + q[n] / C

While `ctl_reset` is high the pump is off and the clamp's current `I(vctl)` moves `vctl` towards its target instead. Near lock the loop corrects `a = -(dD/dvctl) (dQ/de) / C` of the error each cycle. Its bandwidth is the -3 dB point of `a (1 - p) z / ((z - 1)(z - p) + a (1 - p) z)`, which is `a / (z - 1 + a)` when the pump carries nothing over.

The tap flops follow from the same delay. Tap k rises `k D / 4` after tap 0, and its flag reads 1 when that edge falls in the second half of the reference period. The short flag does the same for the inverted tap 4 held back by the skew, so it reads 1 when `D < T/2 - skew`. At lock the taps read 000, and at three half periods 010. The window flags `at_lo` and `at_hi` are set when `vctl` is at or past the window monitor's own thresholds, which lie a few millivolts inside `vlo` and `vhi`.

## Parameters

Every parameter comes from block runs at the corner, made by `bench/fit.tcl` and fitted by `model/fit.py`. Tables are held at their ends, never extrapolated.

| Key | Meaning | Block run |
|---|---|---|
| `line` | `D` against `vctl` for each band, temperature and frequency, monotonic cubic in `vctl`, linear in temperature and in period between the tables | line, bias, tap buffers and interpolator inputs, `vctl` stepped every three cycles |
| `pump` | settled charge per cycle against phase error at 600 and 800 MHz, at `vlo` and `vhi` | tap buffers, reference converter and its loads, sampler and pump, `vctl` held, error stepped every four cycles |
| `pump_band_scale` | `s_b`, each band's small-signal charge per cycle over band 0's, one factor a band | the same blocks at 800 MHz with `vctl` at mid-window, the error held at -10 ps and at +10 ps for four cycles each in every band |
| `pump_memory` | share `p` of a cycle's charge that carries into the next | the same run, from how the last cycles of each step close in |
| `loop_cap_f` | all capacitance on `vctl` at mid-window | AC at 1 MHz on the loop capacitor, line, pump and monitor |
| `window`, `vlo_v`, `vhi_v`, `vprobe_v` | window edges and probe voltage against temperature | operating point of `dl_bias` with its loads |
| `clamp`, `clamp_target_v` | clamp current against `vctl` and where it balances | `vctl` ramped over 2 us with `ctl_reset` high and the inputs at rest |
| `clamp_slew_v_per_s` | the slower of the clamp's slews from 0.2 V away (the model uses the current table) | the same ramp |
| `skew`, `skew_s` | short flop skew against temperature | bisection on the short flag, 800 MHz |
| `monitor_lo_v`, `monitor_hi_v` | `vctl` at which `at_lo` and `at_hi` change, moved with the window edges against temperature | `vctl_mon` on a 5 mV staircase across each edge, 100 MHz clock |

The line tables cover -40 C, the corner's temperature and 125 C. The pump, clamp and capacitance are taken at the corner's temperature.

## Using the model

You build the venv with `make venv`. `make model CORNER=ss` runs the block runs, the fit and the model cases at a corner, and prints the figures below. `make model-params` runs the fit at tt and writes `tests/cases/model_tt.json`, the parameter file that the logic bench uses.

| Figure | Meaning |
|---|---|
| `bandwidth_mhz` | highest loop bandwidth over the bands that the search picks from 600 to 800 MHz, with the search and the lock at every pair of fitted temperatures |
| `correction_min`, `correction_max` | least and greatest correction `a` over the same lock points |
| `lock_time_us`, `false_locks`, `preset_locks`, `drift_holds` | RTL cases from `bench/logic/run.py model` around the fitted parameters |

From Python you load a parameter file with `load_params(path)`, make a `Dll(params, fin_hz, vctl_v, temp_c)`, and call `step(ctl_reset, band)` once a reference cycle. After each step it holds `vctl_v`, `delay_s`, `error_s`, `harm`, `short`, `at_lo` and `at_hi`. `set_temperature` and `set_frequency` change the conditions between steps.

`model/settle.py --params P --fin F --band B --vctl V` runs the closed loop from a band and a starting `vctl` and prints `model_settling_ns`, the time after which the error stays within 10% of the initial step, with the start and final error, the lock point and the correction. The loop bench runs it from the transistor loop's preset, and the model's first cycle is that preset.

## Limits

The line is measured in steps of a third of the window at -40 C and 125 C, and of a quarter at the corner's temperature with one more level 40 mV below `vlo`. Dropping every other level of a finer sweep moved the interpolated delay by at most 3 ps, and the delays are within about 2 ps of a run with finer time steps. A slow band at 800 MHz can stop passing the clock before `vhi`; its table then ends at the last level that did. The band scale is taken near lock at one frequency and one `vctl`, and the model applies it over the whole pump table, at large errors and at both window edges too. The pump's charge turns the wrong way when the line is more than about 0.3 of a period late, as the design failure note on that reversal describes, and the model keeps that.
