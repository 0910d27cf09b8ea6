# tap_flops: harmonic flag raised in every lock at 800 MHz

The whole core on transistors, closed loop at 800 MHz, locked inside the window at tt, ss and two crossings with `harm0` high in every cycle, so the lock detector never counted a clean cycle and calibration could not end locked. The detector bench had not shown it: its buffer 0 carried only a converter, not the sampler's input pair, and stand-in gates on the reference clock were lighter than the sampler's switches alone.

## Cause

The arbiters compare the reference request with each tap's request, but the three stages ahead of them were not matched. In lock at tt and 800 MHz tap 1 trails tap 0 by 161.7 ps at the taps, by 106.2 ps after the tap buffers, by 53.7 ps after the converters and by 7.6 ps at the arbiters.

| Stage | Reference path | Tap 1 to 3 paths |
|---|---|---|
| tap buffer | the sampler's 12/0.5 um input pair and two converters | one converter |
| converter | the sampler's four switches, the pump's clock inverter, the divider, the flops and 20 fF | one inverter and 5 fF |
| request inverter | four arbiters, the capture inverter and 3 fF | one arbiter |

## Bench

`bench/detector.tcl` now drives five tap buffers with the line's wires into `dll_detect`, the parent that the core uses, with the real pump and divider on the reference clock. On the old circuits (`signoff sim signoff/aarphi.toml detector --corner tt,ss`, commit b4f9cfd) it raised `harm0` in the lock cases at tt and ss and misread three half periods, with tap 1's request 10.0 ps behind the reference's at tt and 24.2 ps ahead at ss. The closed loop now prints `flags_raised` over its last 20 cycles, and it read 1 (`harm0`) at tt and ss at 800 MHz and 0 at 600 MHz on the same circuits.

## Fix

Each stage now carries equal loads. The flops take the reference from a converter of their own on buffer 0 (`xc2c_t0`). Buffers 1 to 3 carry `spd_dummy`, and buffers 1 to 4 carry `c2c_dummy`, so every buffer sees the sampler's pair and two converter inputs. The tap requests have the reference request's driver, dummy gates for its three other arbiters and the capture inverter, and its wire.

A scratch deck of tap buffers with each candidate load at tt, ss, ff and the four crossings picked the dummies. MOS capacitors of 6/0.5 um gave 0.76 to 0.80 of the sampler pair's added delay over the seven corners, so 7.7/0.5 um came within 2.5 ps of it. An active copy of the sampler's first stage matched within 1.5 ps but drew 130 uA a buffer. The converter dummy keeps buffers 0 and 4 within 0.24 ps of each other, so the sampler's static error holds.

With the reference 40 ps earlier, the short flop's skew rose to 100.9 ps at tt and the line 85 ps short was no longer flagged. A pull-down strong enough to leave the resistor alone in charge spread the skew from 35 to 70 ps between low and high passives. The weak 0.42/0.22 um pull-down was kept, and a sweep of the arrival skew over the seven corners set the resistor to 13 um (14 kohm) and the gate capacitor to 0.6/0.5 um.

## Result

`signoff sim signoff/aarphi.toml detector --corner tt,ss,ff` and the same bench with the crossing corners at 800 and 600 MHz, circuits of commit 63c0cf4. Every flag is correct at each point.

| Corner | Tap 1 behind the reference, 800 and 600 MHz (ps) | Skew, 800 and 600 MHz (ps) |
|---|---|---|
| tt | 155.1, 207.0 | 60.3, 60.3 |
| ss | 155.0, 207.0 | 71.6, 72.2 |
| ff | 154.2, 205.8 | 47.2, 47.2 |
| `ss_cold` | 156.7, 208.6 | 67.8, 67.2 |
| `ff_hot_low` | 153.7, 205.6 | 52.2, 52.2 |
| `ff_rc_high` | 155.5, 207.2 | 67.8, 67.8 |
| `ss_rc_low` | 153.4, 205.4 | 53.4, 53.4 |

An eighth of a period is 156.25 ps at 800 MHz and 208.3 ps at 600 MHz. In CI of commit 27d9ac7 the closed loop raised no flag over its last 20 cycles at tt, ss and ff at 800 and 600 MHz. The static error at 800 MHz read 19.02, 20.44 and 16.49 ps, against 18.70, 20.52 and 17.69 ps in CI of commit 59de694, and the power at tt 16.76 mW against 16.39 mW. The rise of 0.37 mW is close to the 0.40 mW (220 uA) that one converter draws in the converter bench at tt and 800 MHz, in the same CI.
