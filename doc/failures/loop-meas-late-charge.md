# loop: the correction per cycle read the operating point and a first-order loop

## Cause

Two things made the loop bench's `correction_per_cycle` and `bandwidth_mhz` wrong at commit 6b0dc61.

The bench took the first cycle after the first period as the start. At tt and 600 MHz the loop starts above half a period, and the first crossing pair still came from the line's start from its operating point: the errors were 60.3, then 136.5, 126.8 and 112.7 ps while `vctl` fell from the preset throughout (`signoff sim signoff/aarphi.toml loop --corner tt --at fin=600e6`, commit 6b0dc61, schematic). That first pair set the start error, the step of the settling time and the fit's largest step, so no slewing cycle was left out and the fit read 0.0574 (5.6 MHz), where every pair of cycles between 3 and 30 ps of lock decays by 0.867 to 0.879.

The fit was of first order, e(k+1) = (1 - a) e(k), and weighed the large errors most. The pump's charge reaches the line mostly a cycle late (the note on the pump's late charge), so a first-order reading of a decay is not the loop's gain, and the ratio of successive errors still changes for some cycles after the pump leaves saturation.

On the three error cases in `tests/cases/` (written by `tests/cases/loop_cases.py`), `measure::sampled_correction` and `measure::bandwidth` of commit 6b0dc61 read the following, against the gain that made each case.

| Case | Made with | Read at commit 6b0dc61 |
|---|---|---|
| `loop_startup.txt`, 600 MHz, a first crossing of 59.9 ps from the operating point, then 136.1 ps | gain 0.107 with the tt 600 MHz shares, decay 0.876, 12.5 MHz | 0.0490, 4.8 MHz, start 59.9 ps |
| `loop_slew.txt`, 800 MHz, a pump that saturates as 40 ps tanh(e / 40 ps) | gain 0.187 with the tt 800 MHz shares, decay 0.70 near lock, 36.9 MHz | 0.2519, 37.2 MHz |
| `loop_delayed.txt`, 800 MHz, a linear pump | gain 0.187 with the same shares, decay 0.70, 36.9 MHz | 0.2874, 43.6 MHz |

## Fix

The bench now takes the start, the settling time and the overshoot from the first cycle that the loop produced (`measure::first_loop_cycle`): a leading cycle is left out while its step to the next disagrees in sign, or by more than a factor of two, with the line's gain that the later cycles show against `vctl`. The late-charge shares are measured at the run's own corner and frequency from the fit's pump levels (`model/sampled.py`, `late_shares`), and the loop gain is fitted by running the sampled loop with those shares against the cycles within the pump's linear span and above the settled scatter (`fit_gain`). The bandwidth is the -3 dB point of a G(z) / (z - 1 + a G(z)) at that gain. On the three cases the new measurement reads 0.1070, 0.1825 and 0.1870. On the loop at tt and 600 MHz the bench now starts from cycle 1 (136.5 ps) and reads a gain of 0.110, a decay of 0.871 a cycle against the waveform's own 0.878, and 12.9 MHz (`signoff sim signoff/aarphi.toml loop --corner tt --at fin=600e6`, commit 9b5abab, schematic).
