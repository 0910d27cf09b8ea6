# cp: band steps shed less gain than designed

## Cause

The pump's source and sink mirrors drop binary-weighted units with the band code, and each band step was meant to take a fourteenth of band 0's gain, so that band `b` keeps `1 - b/14` of it. The block fit measures each band's small-signal charge per cycle at 800 MHz with `vctl` at mid-window (0.700 V) and the error held at -10 ps and +10 ps. At tt (`FIT_ONLY=1 signoff sim signoff/aarphi.toml model --corner tt`) it gives these shares of band 0's gain of 0.376 mV a cycle per ps:

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Fitted | 1.000 | 0.952 | 0.902 | 0.848 | 0.789 | 0.730 | 0.670 | 0.606 |
| Designed, `1 - b/14` | 1.000 | 0.929 | 0.857 | 0.786 | 0.714 | 0.643 | 0.571 | 0.500 |

The switched branches carry only 67% to 79% of their designed share, so band 7 keeps 21% more gain than planned. The cause has not been isolated. The switched mirror devices are 0.57, 1.14 and 2.29 um wide against the 2 um unit, so they fall in other width bins of the kit's models, and they also sit behind the band switches. Either may explain the shortfall, and neither has been simulated alone.

## Fix

None in the pump. The fit now writes the measured shares as `pump_band_scale`, so the model's correction and bandwidth follow the transistors in every band rather than band 0's gain.
