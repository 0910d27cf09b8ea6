# cp: charge turns the wrong way when the line runs late by more than about 0.3 of a period

The model bench's pump run at tt (`make model-params`, commit b116cb5) holds `vctl` with a source and steps the phase error of tap 4 against the reference through the tap buffers, the sampler and the pump. Past about 0.3 of a period late the charge per cycle shrinks and then changes sign. This is not fixed.

| Error | 600 MHz, `vlo` | 600 MHz, `vhi` | 800 MHz, `vlo` | 800 MHz, `vhi` |
|---|---|---|---|---|
| +0.15 period | -9.3 mV | -9.1 mV | -10.5 mV | -10.0 mV |
| +0.30 period | -2.4 mV | +0.1 mV | -4.3 mV | -3.5 mV |
| +0.45 period | +20.8 mV | +18.3 mV | +10.9 mV | +10.6 mV |

The figures are the settled change of `vctl` in one cycle with the 3.44 pF that the fit measures on `vctl`. A line whose total delay lies beyond about 0.8 of a period at 600 MHz, or 0.9 at 800 MHz, is therefore driven further from lock, and the fitted model carries it on towards three half periods, where the tap flops flag it. The sampler bench checks the sign of the held difference from -0.4 to 0.4 of a period and passes, so the loss is probably in the pump. At these errors the inverted tap 4 changes while the held values are being pumped, and its edge can couple into the held nodes through the switches that are off. The band search keeps a normal start well short of this region, but a drift or a wrong manual band can reach it.
