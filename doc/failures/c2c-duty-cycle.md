# c2c: duty cycle off by 1.5%, and by 5.3% at slow and cold

## First trim

The first run of the converter bench at tt (`signoff sim build/cfg/detect.toml c2c --corner tt`) gave a duty cycle of 51.46% at 800 MHz. The mirror output node `mid` rises and falls at the same rate, but the first inverter had its threshold below the middle of that swing, so the output stayed high longer than it stayed low.

The p device of that inverter (`xmidp`) was widened from 1.93 um to 2.5 um, which raises its threshold. With the real clock loads the bench then gave 50.28% at tt, 49.83% at ss and 49.93% at ff (800 MHz), and the delay grew by about 12 ps.

## Input pair in triode at -40 C

That trim held at the three sign-off corners and at fast and hot with a 1.71 V supply, but not at slow and cold. At commit 6004210 the bench gave 55.28% at 800 MHz at `ss_cold` (ss, 1.71 V, -40 C, high RC), outside the project row of 45 to 55%.

The input pair's drain margin is the drop of the tap buffer's common mode below `vdd`, plus the pair's threshold, less the diode load's gate drop. The 1/0.15 um loads carried 24 uA with a gate drop of 1.19 V at ss, -40 C, so `da` sat at 0.52 V over a tail node at 0.41 V. A scratch operating point of the converter behind a real tap buffer, both inputs at the buffer's common mode and `mid` held at `vdd/2`, gave the pair these margins (Vds - Vdsat) at 1.71 V: -24 mV at ss, -5 mV at tt and +8 mV at ff at -40 C, and at least 101 mV at 125 C. A scratch copy of the bench deck that timed each node showed that at `ss_cold` the edge through the two output inverters took 41 ps longer for a falling `mid` than for a rising one, against 19 ps shorter at tt, so the trim of the first inverter no longer matched.

## Fix

The diode loads and the output mirrors were widened from 1 um to 2 um at the same length, and `xmidp` from 2.5 um to 3 um to bring the duty cycle at tt back to 50%. The pair then keeps at least 59 mV at its crossing at 1.71 V, at tt, ss and ff and at -40 and 125 C, and the tail and the mirrors at least 144 mV (same scratch operating point, circuits of commit 838d84b). Loads of 3 um gave 95 mV, but 55.02% at `ss_cold` and a slower converter. The converter bench gives these duty cycles at 800 MHz (`signoff sim signoff/aarphi.toml c2c --corner C` and the same with the crossing corners, circuits of commits 6004210 before and 838d84b after):

| Corner | Before (%) | After (%) | Delay before and after (ps) |
|---|---|---|---|
| tt | 49.98 | 49.99 | 298.7, 312.1 |
| ss | 49.40 | 49.62 | 345.5, 368.8 |
| ff | 49.32 | 49.26 | 268.5, 265.8 |
| `ss_cold` | 55.28 | 53.24 | 337.9, 339.3 |
| `ff_hot_low` | 48.77 | 48.75 | 288.6, 307.8 |

The figure that the row reads is the one furthest from 50% over 600 and 800 MHz: 50.05% at tt after the change.

The wider loads slow the converter by 13 ps at tt and 23 ps at ss, so the sampling edge now comes later, closer to the held crossing that it came ahead of before. The sampler bench gives these figures (`signoff sim signoff/aarphi.toml sampler --corner C`, commit 6004210 before, and commit a2213ab after at tt and ss, whose pump lacks only the bias gates of commit 4736faa). A negative delay means that the held edge comes after the sampling edge.

| Corner | Clock delay at 800 and 600 MHz before (ps) | After (ps) | Sign before and after | Gain at 800 and 600 MHz before (mV/ps) | After (mV/ps) |
|---|---|---|---|---|---|
| tt | -16.4, -25.1 | 1.5, -5.5 | 1, 1 | 2.847, 2.579 | 2.671, 2.414 |
| ss | -34.7, -51.5 | -9.1, -23.4 | 0, 1 | 2.755, 2.586 | 2.608, 2.428 |
| ff | not run (10.2 worst in CI of commit c1720c0) | 13.8, 12.2 | 1, 1 | not run | 2.593, 2.375 |

The figures after the change at ff come from commit 4736faa. Both sampler rows now hold at tt, ss and ff with the present sampler, and its gain is 5 to 6% lower at tt and ss. The detector bench at tt gave the same flags and a short-flop skew of 61.6 ps before and after (`signoff sim signoff/aarphi.toml detector --corner tt`, same commits). The spread between slow and cold and the other corners is still set by the first inverter's threshold against the slow edges of `mid`. The loop and the tap flops use only rising edges, so the remaining error moves no phase that the loop nulls.
