# Crossings

The sign-off corners pair slow transistors with a hot die, high passives and a low supply, and fast transistors with a cold die, low passives and a high supply. The four crossings below take those ranges against each other. They are run with `make crossings`, outside CI, from a copy of the sign-off configuration that includes `signoff/crossings/corners.toml` in place of the locked corners.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ff_hot_low` | ff | 1.71 V | 125 C | low |
| `ff_rc_high` | ff | 1.89 V | -40 C | high |
| `ss_rc_low` | ss | 1.71 V | 125 C | low |

The run below was made at commit 4bdd9da, with the circuits of this release. The block benches ran as `signoff sim build/crossings/crossings.toml line pi detector divider sampler pump c2c --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low -j 6 --out build/crossings/blocks`, and the closed loop as `signoff sim build/crossings/crossings.toml loop --corner ss_cold,ff_hot_low,ff_rc_high,ss_rc_low --at fin=600e6,800e6 -j 8 --out build/crossings/loop`, which are the two steps of `make crossings`. Both ran side by side on one 8-core machine, so the blocks ran under a heavy load. Figures that miss a limit are in bold.

## Blocks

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

## Closed loop

| Figure | Limit | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|
| locked at 800 and 600 MHz | 1 | 1, 1 | 1, 1 | no figure, 1 | 1, 1 |
| band at 800 and 600 MHz | | 1, 3 | 3, 7 | no figure, 7 | 2, 5 |
| static error at 800 MHz, nominal plus worst offset (ps) | at most 25 | 20.74 (5.90 + 14.84) | 20.11 (2.10 + 18.00) | no figure | 20.87 (4.33 + 16.55) |
| correction per cycle at 800 and 600 MHz | plan: 0.05 to 0.25 | **0.467**, **0.544** | 0.057, **0.050** | no figure, **0.0066** | 0.088, 0.126 |
| bandwidth at 800 and 600 MHz (MHz) | at most 40 | **82.9**, **79.1** | 7.5, 4.8 | no figure, 0.6 | 11.8, 12.9 |
| overshoot at 800 and 600 MHz (%) | at most 5 | 2.1, 1.3 | 0, 0 | no figure, 0 | 0, 0 |
| model against transistors at 800 MHz (%) | at most 20 | 14.6 | 1.6 | no figure | 0.7 |

At `ff_rc_high` and 800 MHz the block fit stopped before the loop ran: at 125 C, the temperature the drift cases use, band 6 at 600 MHz had no control level with a usable delay, and the fit failed with `band 6 at 125 C and 600 MHz: only 0 usable vctl level`.

## What the crossings show

The loop gain is not flat across the crossings. Slow transistors at -40 C give a correction of about 0.5 a cycle and a bandwidth near 80 MHz, twice the specification's limit, while fast transistors with high passives at -40 C and 600 MHz give 0.0066. The loop still settles without ringing past 2.1%. The sampler loses its sign at `ff_rc_high`, where its remaining clock delay reaches 90.7 ps, and the converter's duty cycle at `ss_cold` is just outside 45 to 55%. These stand in `signoff/pending` under the key `crossings`.
