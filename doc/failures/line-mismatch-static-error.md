# dl_line and spd: tap 4's duty error in the static error at the 180 degree tap

The detector compares tap 0, through tap buffer 0, with the inverted tap 4 on one edge of its clock, so the loop nulls tap 4's falling crossing against tap 0's next rising crossing. The mismatch bench trims the line to the same null. Each stage's load mismatch moves its duty cycle, and the moves add along the line (failure note on the line's duty cycle under mismatch). With the falling crossing nulled, tap 4's rising crossing lies (0.5 - d4) T from half a period after tap 0's rising crossing, where d4 is tap 4's duty cycle and T the period. Tap 4's falling crossing keeps only tap 0's own duty error, (0.5 - d0) T, against tap 0's falling crossing. The static error rows add the worst detector offset of 16 seeds to the nominal loop, and no static-error run draws the line's mismatch, so this error is not counted in them.

## Measurement

The mismatch bench prints three figures for each sample, taken over the same three cycles as the spacings (cycles 8 to 10 of the measured run):

| Figure | Meaning |
|---|---|
| `static_rise_error_ps` | time from each rising crossing of tap 0 to tap 4's rising crossing, less half a period, averaged |
| `static_fall_error_ps` | the same for the falling crossings |
| `static_worst_error_ps` | the larger magnitude of the two |

A positive error means that tap 4 crosses late. Tap 0 stands for the reference. The errors are measured from the differential crossings by `measure::half_period_errors`, and the deck measures the same times with ngspice's `meas`. The bench stops if the two routes differ by more than 0.05 ps, and they agreed to within 0.01 ps in every sample. The figures are printed and not judged by any row.

The first cycle after the operating point reads 20.6 ps on the rising crossing of sample 1 against 8.25 ps settled, so the early cycles are not used. By cycles 8 to 10 the errors of samples 1 and 5 move by 0.03 ps a cycle or less.

## Results

The 16 samples at tt were run with `signoff sim signoff/aarphi.toml mismatch --samples 16 -j 2 --out build/runs/mismatch` at commit ba77d49, on the extraction of the drawn line stage and bias with the other blocks as schematics. The run took 5.0 CPU minutes. The spacing, duty-cycle and trim figures of every sample are the same as those of the bench before the change (same command at commit 2043931), with a worst spacing error of 28.32 ps in sample 5.

| Sample | Rising (ps) | Falling (ps) | Tap 0 duty (%) | Tap 4 duty (%) |
|---|---|---|---|---|
| 1 | 8.25 | 0.89 | 49.94 | 49.35 |
| 2 | -10.77 | -1.13 | 50.11 | 50.88 |
| 3 | 8.53 | 1.85 | 49.87 | 49.33 |
| 4 | -11.18 | 1.18 | 49.93 | 50.92 |
| 5 | **30.79** | 2.44 | 49.83 | 47.56 |
| 6 | 17.63 | 3.15 | 49.77 | 48.61 |
| 7 | -2.45 | 3.18 | 49.76 | 50.21 |
| 8 | 5.66 | 0.70 | 49.96 | 49.56 |
| 9 | -13.44 | -3.06 | 50.26 | 51.09 |
| 10 | -5.27 | -0.27 | 50.04 | 50.44 |
| 11 | 3.22 | -0.92 | 50.09 | 49.76 |
| 12 | -2.44 | -3.53 | 50.30 | 50.22 |
| 13 | 10.07 | 1.57 | 49.89 | 49.21 |
| 14 | -8.10 | -1.20 | 50.11 | 50.67 |
| 15 | 7.13 | -0.58 | 50.06 | 49.45 |
| 16 | 11.72 | -4.62 | 50.39 | 49.08 |

The worst of 16 is 30.79 ps on the rising crossing of sample 5, the only sample over the specification's 25 ps. The rising errors have a sigma of 11.9 ps and the falling errors 2.33 ps.

## Check by hand

The duty cycles give the same figures to within 0.32 ps. In sample 5, (0.5 - 0.4756) x 1250 ps is 30.50 ps against 30.79 ps measured, and (0.5 - 0.4983) x 1250 ps is 2.13 ps against 2.44 ps. Over the 16 samples both crossings read 0.13 to 0.32 ps later than the duty cycles predict, by about the same amount in each sample. The trim nulls the falling crossing to within 0.1 ps over cycles 3 to 5 of its own probe runs, and the line then drifts later while its bias settles. In sample 5 the time from tap 0's rising crossing to tap 4's next falling crossing, less a period, reads -0.10, 0.02 and 0.11 ps at cycles 3 to 5 and 0.26, 0.28 and 0.31 ps at cycles 8 to 10. The crossings are the measured figure, and the duty cycles' figure leaves out this drift.

The duty cycles alone, tap 4's against tap 0's, give (0.4983 - 0.4756) x 1250 ps = 28.4 ps in sample 5. That difference compares tap 4's high time with tap 0's and is not the error of either crossing.

## Why it stands

The error comes from the detector's single edge and the line's duty error, and no circuit was changed for it. A detector that samples on both clock edges nulls the mean of tap 4's two crossings and leaves half of the error, and offset cancellers in the stages would then hold each tap's duty cycle. Until such a detector is in place, the static error rows do not count the line's mismatch, and the mismatch bench only prints it.
