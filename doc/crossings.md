# Crossings

The sign-off corners pair slow transistors with a hot die, high passives and a low supply, and fast transistors with a cold die, low passives and a high supply. The four crossings below take those ranges against each other. They are run with `make crossings`, outside CI, from a copy of the sign-off configuration that includes `signoff/crossings/corners.toml` in place of the locked corners.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ff_hot_low` | ff | 1.71 V | 125 C | low |
| `ff_rc_high` | ff | 1.89 V | -40 C | high |
| `ss_rc_low` | ss | 1.71 V | 125 C | low |

## This release

The circuits of commit ae52518 (the repaired bias core, the stage with its swing clamp and larger band steps, the clamp buffer, the converter, the window monitor and the interpolator) were run at the crossings with `signoff sim build/crossings/crossings.toml headroom line --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low -j 3` and with the loop at `ss_cold` and `ff_hot_low` at 800 and 600 MHz (`--at fin=F -j 2`), on a clean clone of that commit with `SIM_WORKERS=1`. The other block benches and the other two crossings' loops were not run again, and their figures below come from the older circuits. Figures that miss a limit or the plan are in bold.

| Figure | Limit | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (MHz) | at most 600 | 276.5 | 531.5 | 400.5 | 448.7 |
| highest frequency of the fastest band at the probe voltage (MHz) | at least 800 | 1272.5 | 1287.2 | 1481.7 | 1221.6 |
| smallest overlap of adjacent bands (%) | at least 10 | 73.9 | 18.6 | 45.4 | 26.9 |
| band span | project row: at least 3.1 | 6.388 | 3.240 | 5.282 | 3.612 |
| smallest tuning ratio of a band | plan: 1.5 | 2.108 | **1.373** | 1.767 | **1.466** |
| smallest Vds - Vdsat over every block (mV) | project row: at least 50 | 56.9 | 57.2 | 66.5 | **6.3** |
| locked at 800 and 600 MHz | 1 | 1, 1 | **0**, 1 | | |
| loop gain at 800 and 600 MHz | plan: 0.05 up to the gain of 40 MHz | 0.169, 0.154 | **0.0495**, **0.0446** | | |
| decay ratio a cycle at 800 and 600 MHz (waveform's own) | | 0.679 (0.686), 0.803 (0.792) | 0.946 (0.940), 0.953 (0.945) | | |
| bandwidth at 800 and 600 MHz (MHz) | at most 40 | 33.9, 19.8 | 7.1, 4.6 | | |
| overshoot at 800 and 600 MHz (%) | at most 5 | 0, 0 | 0, 0 | | |
| static error at 800 MHz, nominal plus worst offset (ps) | | 24.85 (5.82 + 19.02) | 19.37 (1.12 + 18.25) | | |
| model against transistors on the settling at 800 MHz (%) | at most 20 | 14.9 | | | |

At `ss_cold` the dominant roots at 800 MHz are real (0.674 and 0.641), just short of a complex pair, and at 600 MHz the loop gain fell from 0.221 to 0.154, so the loop there no longer sits at the edge of ringing. The line's gain at the cold lock points did not fall, because they lie in the fast half of the window where the swing clamp does not act (failure note on the line's gain at ss and -40 C). The lower gains come from the sampler's and the pump's gain, which fell by 6 and 4% with the repaired converter.

At `ff_hot_low` and 800 MHz the bench's band rule picked band 3, which reaches only 615.8 ps at `vhi`, and the loop ended at a `vctl` of 0.911 V, above `vhi` (failure note on the band gap at the hot fast corner). The model's settling figure needs a lock inside the window and was not given there. At `ss_rc_low` the headroom bench found the bias core's follower, the pump's sink cascode, the tap buffer's tail and the interpolator's tails under 50 mV at 1.71 V and -40 C with the low resistors (6.3 to 12 mV), and the stage's switch pair at 8.8 mV at 125 C with `vctl` at `vhi`. These stand in `signoff/pending` under the crossings.

### Tap flops

The tap flops were run at the crossings on the circuits of commit 63c0cf4, whose reference path into the flops matches the tap paths, with `signoff sim build/crossings/crossings.toml detector --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low --at fin=F`, at 800 and at 600 MHz. The bench feeds the flops through the core's own detectors, with the pump and the divider on the reference clock. Every flag was correct at each point: no flag in the lock cases at 45, 50 and 55% duty cycle, 010 at three half periods, and the short flag at the skew plus 40 ps and at 85 ps short.

| Figure | Plan | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| tap 1's request behind the reference request in lock, 800 and 600 MHz (ps) | an eighth of a period, 156.25 and 208.3 | 156.7, 208.6 | 153.7, 205.6 | 155.5, 207.2 | 153.4, 205.4 |
| short-flop skew, 800 and 600 MHz (ps) | 40 to 80 | 67.8, 67.2 | 52.2, 52.2 | 67.8, 67.8 | 53.4, 53.4 |

The closed loop was not run at the crossings on these circuits.

## Earlier circuits

The run below was made at commit 4bdd9da, with the circuits of this release. The block benches ran as `signoff sim build/crossings/crossings.toml line pi detector divider sampler pump c2c --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low -j 6 --out build/crossings/blocks`, and the closed loop as `signoff sim build/crossings/crossings.toml loop --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low --at fin=600e6,800e6 -j 8 --out build/crossings/loop`, which are the two steps of `make crossings`. Both ran side by side on one 8-core machine, so the blocks ran under a heavy load. Figures that miss a limit are in bold.

### Blocks

| Figure | Limit | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| lowest frequency of the slowest band (MHz) | at most 600 | 218.2 | 507.0 | 380.3 | 399.5 |
| highest frequency of the fastest band at the probe voltage (MHz) | at least 800 | 960.3 | 1094.7 | 1223.0 | 1019.0 |
| smallest overlap of adjacent bands (%) | at least 10 | 108.4 | 25.2 | 62.4 | 39.8 |
| band span | project row: at least 3.1 | 5.867 | **2.781** | 4.367 | 3.262 |
| smallest tuning ratio of a band | plan: 1.5 | 2.398 | **1.396** | 1.867 | 1.560 |
| interpolator monotonic, INL (ps) | 1, at most 19.5 | 1, 3.66 | 1, 3.34 | 1, 2.84 | 1, 3.78 |
| tap flops: harmonic, short, false flags | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| short-flop skew (ps) | plan: 40 to 80 | 61.6 | 49.1 | 74.7 | 51.6 |
| divider ratio | 8 | 8 | 8 | 8 | 8 |
| sampler sign correct | project row: 1 | 1 | 1 | **0** | 1 |
| sampler's remaining clock delay (ps) | project row: at most 50 | **53.3** | 30.4 | **90.7** | 14.1 |
| converter duty cycle (%) | project row: 45 to 55 | **55.28** | 48.77 | 49.48 | 49.60 |
| pump compliance, window monitor margins (mV) | project rows | not measured | not measured | not measured | 0.31 to 1.15 V, 27.5 and 17.5 |

The pump bench at `ss_cold`, `ff_hot_low` and `ff_rc_high` stopped at the 30-minute limit that the configuration then gave it, because it ran beside eight closed loops. It was not rerun. The pump bench now holds only the compliance sweeps and the window monitor, about a minute a corner at tt, and its gain, clamp and step runs form the bench `pump_response`, which keeps a 60-minute limit.

The converter was rerun at `ss_cold` and `ff_hot_low` after its loads were widened (`signoff sim build/crossings.toml c2c --corner C`, where `build/crossings.toml` is the configuration with the crossing corners, circuits of commit 838d84b, schematic). Its duty cycle now reads 53.24% at `ss_cold` and 48.75% at `ff_hot_low`, both within the row. The failure note on the converter's duty cycle gives the cause.

### Closed loop

The closed loops were run at commit 14044f0 as `SIM_WORKERS=1 signoff sim build/crossings/crossings.toml loop --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low --at fin=F -j J --out build/crossings/loopF`, at 800 MHz with `-j 1` and at 600 MHz with `-j 2`, which is the loop step of `make crossings` split by frequency to stay within three cores. Every figure is from the schematic, except the model's settling, which comes from the model fitted in the same run. The start, the gain, the decay ratio and the bandwidth are taken as in the README's closed-loop table, with the late-charge shares of each crossing's own pump levels. Figures that miss a limit are in bold.

| Figure | Limit | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| locked at 800 and 600 MHz | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| band at 800 and 600 MHz | | 1, 3 | 3, 7 | 3, 7 | 2, 5 |
| static error at 800 MHz, nominal plus worst offset (ps) | at most 25 | 23.42 (6.49 + 16.93) | 19.78 (2.24 + 17.54) | 16.62 (1.38 + 15.24) | 22.17 (4.55 + 17.62) |
| start error at 800 and 600 MHz, the loop's first own cycle (ps) | | -123.5, -161.4 | -114.0, -125.3 | -124.5, 144.1 | -120.9, -155.0 |
| late-charge shares g0 to g3 at lock, 800 MHz | | 0.059, 0.555, 0.260, 0.088 | 0.023, 0.532, 0.312, 0.098 | 0.062, 0.560, 0.269, 0.082 | 0.031, 0.584, 0.285, 0.077 |
| late-charge shares g0 to g3 at lock, 600 MHz | | 0.209, 0.583, 0.163, 0.029 | 0.106, 0.642, 0.199, 0.041 | 0.213, 0.594, 0.157, 0.039 | 0.134, 0.650, 0.176, 0.030 |
| pump's linear span at 800 and 600 MHz (ps) | | 60, 25 | 60, 60 | 60, 10 | 60, 60 |
| loop gain at 800 and 600 MHz | plan: 0.05 up to the gain of 40 MHz | 0.165, 0.221 | **0.049**, **0.045** | 0.090, 0.075 | 0.057, 0.081 |
| decay ratio a cycle at 800 and 600 MHz (waveform's own) | | 0.703 (0.675), 0.614 (0.556) | 0.946 (0.939), 0.952 (0.944) | 0.894 (0.882), 0.918 (0.917) | 0.937 (0.929), 0.910 (0.901) |
| bandwidth at 800 and 600 MHz (MHz) | at most 40 | 33.0, 33.4 | 7.0, 4.7 | 14.0, 8.2 | 8.2, 8.9 |
| overshoot at 800 and 600 MHz (%) | at most 5 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model against transistors on the settling at 800 MHz (%) | at most 20 | **26.3** | 1.4 | 7.5 | 6.9 |
| model's first error against the transistors' at 800 MHz (% of the step) | project row: at most 5 | 0.7 | 0.8 | 0.8 | 1.0 |

At `ff_rc_high` and 600 MHz the first crossing pair comes from the line's start from its operating point, as at tt and 600 MHz, and the loop's own cycles start one cycle later. The block fit at `ff_rc_high` and 800 MHz, which stopped at commit 4bdd9da, completed in this run.

## What the crossings show

The loop gain with the late charge spans 0.045 to 0.221 over the crossings, against 0.055 to 0.207 at tt, ss and ff. The high end is slow transistors at -40 C, where the line's gain is highest: at 800 MHz the loop decays by 0.70 a cycle near lock, the gain of 0.165 gives 33.0 MHz, and at 600 MHz the dominant roots are a complex pair of magnitude 0.614, so the loop is close to ringing although it does not overshoot. Its waveform's own ratio over the fitted cycles reads 0.556 there, 9% below the dominant root, because the ratio of successive errors of a complex pair is not constant; the ratios read straight from the waveform between 1 and 10 ps of lock lie from 0.61 to 0.65. Every bandwidth stays within 40 MHz. The low end is fast transistors at 125 C and 1.71 V, where the gain falls below the planned 0.05 at both frequencies. The model settles 26.3% more slowly than the transistors at `ss_cold` and 800 MHz. The sampler loses its sign at `ff_rc_high`, where its remaining clock delay reaches 90.7 ps, and the converter's duty cycle at `ss_cold` is just outside 45 to 55%. These stand in `signoff/pending` under the key `crossings`.
