# cp: input pairs held off balance by the sampling point

## Cause

Each of the pump's two input pairs compared the two sides of one held path, `fb_hold_p` against `fb_hold_n` and `ref_hold_p` against `ref_hold_n`. In lock the two paths hold the same difference, but that difference is not zero, because the sampling edge lands partway into each held edge. A scratch step test of the sampler and pump (forced `vctl` at the loop's lock point, tap 4 stepped by plus and minus 10 ps, circuits of commit ad3f775) gave a held reference difference of -71 mV at ss, -40 C, 1.71 V, high RC and 800 MHz, -85 mV at tt and 600 MHz and -128 mV at ff, -40 C, 1.89 V, high RC and 600 MHz. Both pairs sat that far off balance, close to fully steered at the last of these, where their gm and the pump's gain fell and the source and sink sides saturated unequally.

| Lock point (band, `vctl`) | Charge gain (fC/ps) | Charge at +60 and -60 ps (fC) |
|---|---|---|
| tt, 800 MHz (2, 0.797 V) | 0.593 | -23.5, +36.7 |
| tt, 600 MHz (6, 0.716 V) | 0.378 | -14.8, +24.8 |
| ff, -40 C, 1.89 V, high RC, 600 MHz (7, 0.818 V) | 0.132 | -3.5, +12.9 |

The closed loop at that crossing (`make crossings` at commit 4bdd9da) slewed down by only 1.5 ps a cycle and settled at about 0.03 of the error a cycle. The short downward step of the note on the pump's saturated slew has the same cause: the pump bench at tt gives a saturated step of +30.05 and -8.03 mV a cycle at 800 MHz (`signoff sim` of a scratch configuration with the circuits of commit ad3f775).

## Fix

Each pair now compares like sides, `fb_hold_p` against `ref_hold_p` and `fb_hold_n` against `ref_hold_n`, with the drains connected so that the transfer is unchanged. Both pairs sit at balance in lock wherever the sampling edge falls. The degeneration resistors went from about 0.6 to about 3.8 kohm, which brings the gain back to that of the first design and makes it depend less on the pair's gm over the corners.

The same step test gave these settled corrections `a`, from the charge gain, the line's gain at the lock point and the `vctl` node's capacitance (the last two from the corner's loop bench run):

| Lock point | Before: gain (fC/ps), `a` | After: gain (fC/ps), `a` |
|---|---|---|
| tt, 800 MHz | 0.593, 0.114 | 0.643, 0.124 |
| ss, 800 MHz | 0.412, 0.056 | 0.438, 0.059 |
| ff, 800 MHz | 0.463, 0.098 | 0.525, 0.111 |
| tt, 600 MHz | 0.378, 0.088 | 0.460, 0.107 |
| ss, 600 MHz | 0.397, 0.078 | 0.447, 0.087 |
| ff, 600 MHz | 0.445, 0.171 | 0.521, 0.200 |
| ss, -40 C, 1.71 V, high RC, 800 MHz | 0.749, 0.188 | 0.594, 0.149 |
| ss, -40 C, 1.71 V, high RC, 600 MHz | 0.515, 0.187 | 0.524, 0.191 |
| ff, 125 C, 1.71 V, low RC, 800 MHz | 0.412, 0.055 | 0.424, 0.056 |
| ff, 125 C, 1.71 V, low RC, 600 MHz | 0.289, 0.050 | 0.301, 0.052 |
| ff, -40 C, 1.89 V, high RC, 600 MHz | 0.132, 0.030 | 0.343, 0.077 |
| ss, 125 C, 1.71 V, low RC, 800 MHz | 0.489, 0.081 | 0.374, 0.062 |
| ss, 125 C, 1.71 V, low RC, 600 MHz | 0.517, 0.117 | 0.397, 0.090 |

The spread of the settled correction fell from 6.3 to 1 to 3.8 to 1.

The closed loops after the change (`signoff sim signoff/aarphi.toml loop`, and a scratch configuration with the crossing corners for the crossings, circuits of commit 814863d, which 472b35c only renames) against the runs before it (commits 6da0969 and 4bdd9da):

| Corner, frequency | Correction per cycle | Bandwidth (MHz) | Overshoot (%) | Static error (ps), nominal + worst offset | Power (mW) |
|---|---|---|---|---|---|
| tt, 800 MHz | 0.158 to 0.150 | 21.9 to 20.7 | 0 to 0 | 18.43 to 17.72 (3.15 + 14.57) | 16.33 to 16.33 |
| ss, 800 MHz | 0.067 to 0.064 | 8.9 to 8.5 | 0 to 0 | 22.27 to 21.48 (5.65 + 15.84) | 13.03 to 13.03 |
| ff, 800 MHz | 0.113 to 0.113 | 15.2 to 15.3 | 0 to 0 | 17.33 to 17.24 (0.56 + 16.68) | 20.00 to 20.00 |
| tt, 600 MHz | 0.028 to 0.057 | 2.7 to 5.6 | 0 to 0 | | 15.92 to 15.92 |
| ss, 600 MHz | 0.093 to 0.091 | 9.3 to 9.1 | 0 to 0 | | 12.67 to 12.67 |
| ff, 600 MHz | 0.249 to 0.249 | 27.5 to 27.5 | 0 to 0 | | 19.59 to 19.59 |
| ss, -40 C, 1.71 V, high RC, 800 MHz | 0.467 to 0.247 | 82.9 to 36.3 | 2.1 to 0 | 20.74 to 23.42 (6.49 + 16.93) | 14.86 to 14.86 |
| ss, -40 C, 1.71 V, high RC, 600 MHz | 0.544 to 0.314 | 79.1 to 36.4 | 1.3 to 0 | | 14.51 to 14.51 |
| ff, 125 C, 1.71 V, low RC, 800 MHz | 0.057 to 0.055 | 7.5 to 7.2 | 0 to 0 | 20.11 to 19.82 (2.29 + 17.54) | 15.17 to 15.17 |
| ff, 125 C, 1.71 V, low RC, 600 MHz | 0.050 to 0.048 | 4.8 to 4.7 | 0 to 0 | | 14.77 to 14.77 |
| ff, -40 C, 1.89 V, high RC, 600 MHz | 0.0066 to 0.038 | 0.6 to 3.7 | 0 to 0 | | 14.24 to 14.24 |
| ss, 125 C, 1.71 V, low RC, 800 MHz | 0.088 to 0.065 | 11.8 to 8.5 | 0 to 0 | 20.87 to 22.18 (4.56 + 17.62) | 17.56 to 17.56 |
| ss, 125 C, 1.71 V, low RC, 600 MHz | 0.126 to 0.090 | 12.9 to 9.0 | 0 to 0 | | 17.18 to 17.18 |

At tt and 600 MHz and at ff, -40 C, 1.89 V, high RC and 600 MHz the loop bench's figure still reads the first cycle's wrong error (see the note on the loop gain at the corners). A first-order fit over the cycles within 40 ps of the end gives 0.132 at tt and 0.088 at that crossing, where the loop now slews by 10 ps a cycle. The loop at ff, -40 C, 1.89 V, high RC and 800 MHz still does not run, because the block fit finds no usable level in band 6 at 125 C, which the pump does not enter.

The worst detector offset of the 16 mismatch seeds fell by 0.3 to 1.1 ps at tt, ss, ff and ff, 125 C, 1.71 V, and rose by 2.1 and 1.1 ps at the two slow crossings, as the table shows. The model's settling differs from the transistors' at 800 MHz by 7.6% at tt (11.5% before), 7.6% at ss (11.2%), 3.7% at ff (3.9%), 20.6% at ss, -40 C, 1.71 V, high RC (14.6%), 0.2% at ff, 125 C, 1.71 V (1.6%) and 5.5% at ss, 125 C, 1.71 V, low RC (0.7%).

The model bench (`signoff sim signoff/aarphi.toml model`, commit 472b35c, against the runs of commit 4bdd9da) now fits a correction over the bands and 600 to 800 MHz of 0.053 to 0.204 at tt (0.044 to 0.179 before), 0.041 to 0.160 at ss (0.039 to 0.145) and 0.052 to 0.212 at ff (0.047 to 0.190), with a highest bandwidth of 28.3, 18.0 and 28.9 MHz (25.5, 16.1 and 25.0 MHz before). Lock time (2.84 us), false locks (0) and preset locks (16) are unchanged at all three.

The pump bench's rows hold at the three corners (`signoff sim signoff/aarphi.toml pump`, before through a scratch configuration with the circuits of commit ad3f775, after at commit 814863d for tt and 472b35c for ss and ff):

| Figure | tt | ss | ff |
|---|---|---|---|
| compliance window (V) | 0.24 to 1.28, now 0.20 to 1.28 | 0.31 to 1.15, now 0.27 to 1.15 | 0.29 to 1.37, unchanged |
| window monitor margins, low and high (mV) | 17.5 and 12.5, unchanged | 22.5 and 17.5, unchanged | 12.5 and 12.5, unchanged |
| saturated steps at 800 MHz, up and down (mV a cycle) | 30.05 and -8.03, now 30.83 and -14.48 | 29.20 and -3.44, now 27.17 and -7.31 | 24.52 and -12.79, now 30.70 and -21.80 |
| imbalance at zero error inside the window (ps) | 1.69, now 1.53 | 8.94, now 7.25 | 1.15, now 1.09 |
