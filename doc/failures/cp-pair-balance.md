# cp: input pairs held off balance by the sampling point

## Cause

Each of the pump's two input pairs compared the two sides of one held path, `fb_hold_p` against `fb_hold_n` and `ref_hold_p` against `ref_hold_n`. In lock the two paths hold the same difference, but that difference is not zero, because the sampling edge lands partway into each held edge. A scratch step test of the sampler and pump (forced `vctl` at the lock point, tap 4 stepped by plus and minus 10 ps, circuits of commit ad3f775) gave a held reference difference of -71 mV at ss, -40 C, 1.71 V and 800 MHz, -85 mV at tt and 600 MHz and -128 mV at ff, -40 C, 1.89 V, high RC and 600 MHz. Each pair therefore sat far off balance, close to fully steered at the last of these, where its gm and the pump gain fell and the source and sink sides saturated unequally.

| Lock point (band, `vctl`) | Charge gain (fC/ps) | Charge at +60 and -60 ps (fC) |
|---|---|---|
| tt, 800 MHz (2, 0.797 V) | 0.593 | -23.5, +36.7 |
| tt, 600 MHz (6, 0.716 V) | 0.378 | -14.8, +24.8 |
| ff, -40 C, 1.89 V, high RC, 600 MHz (7, 0.818 V) | 0.132 | -3.5, +12.9 |

The closed loop at that crossing (`make crossings` at commit 4bdd9da) slewed down by only 1.5 ps a cycle and settled at about 0.03 of the error a cycle. The short downward step of `cp-saturated-slew.md` has the same cause.

## Fix

Each pair now compares like sides, `fb_hold_p` against `ref_hold_p` and `fb_hold_n` against `ref_hold_n`, with the drains connected so that the transfer is unchanged. Both pairs sit at balance in lock whatever the sampling point. The degeneration resistors went from about 0.6 to about 3.8 kohm, which brings the gain back to the range of the first design and makes it depend less on the pair's gm over the corners.

The same step test on the new pump gave these charge gains, with the settled correction `a` from the line's gain at the lock point and the `vctl` node's capacitance (both from the corner's loop bench run):

| Lock point | Before: gain, `a` | After: gain, `a` |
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

The spread of the settled correction fell from 6.3 to 1 to 3.8 to 1, and the charge at plus and minus 60 ps is now within 20% either way (-44.1 and +43.3 fC at tt and 800 MHz before the degeneration was raised). The worst detector offset of the 16 mismatch seeds moved from 15.71 to 14.41 ps at tt and from 16.71 to 16.03 ps at ss (`signoff sim signoff/aarphi.toml offset`). The closed-loop figures are in the README's results table.
