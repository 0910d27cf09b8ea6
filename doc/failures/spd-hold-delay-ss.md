# spd: hold capacitors overshoot the sampling point at the slow corner

## Cause

The sampler was rebuilt for matching, and its hold capacitors grew from about 2 fF to 28 fF, so that the delay of the switch and capacitor puts the sampling edge on the data crossing and a swing difference between the two paths gives no held difference. At tt the remaining clock delay is 43.4 ps and at ff 18.9 ps, but at ss the held edge comes 49.6 ps late at 800 MHz and 68.7 ps late at 600 MHz, and the held difference at an error of 0.4 of a period at 600 MHz is +0.3 mV, the wrong sign (`signoff sim signoff/aarphi.toml sampler --corner ss`, commit 4bdd9da). The switch's resistance rises at ss and 125 C while the converter's delay does not rise as much, so the RC delay outgrows the clock path.

A scratch copy of the sampler deck that also timed each stage showed where the delay sits at commit ad3f775. From the feedback input's crossing, the first stage took 103 ps at tt, and the second stage with the switch, the MIM capacitor and the pump's input gates took another 210 ps at 800 MHz and 220 ps at 600 MHz, against 280 ps for the converter. The second stage's 3.4 kohm load and about 70 fF on the held node make a time constant of about 300 ps, a quarter of the period at 800 MHz, so the edge had not settled by the next crossing, which is also why the two frequencies differed. That share grew by 20% at ss and not at all with fast transistors and high resistors and capacitors, while the converter grew by 17% and shrank by 15%.

## Fix, not yet merged

The delay that centres the sampling edge now sits in the first stage, where it follows the transistors as well as the resistors. Each first-stage load is a 5.9 kohm resistor in parallel with a 3/1 um p device held in triode by a grounded gate, and a 1.2/1.2 um n gate capacitor on each output trims the delay. The second stage takes three tail units (about 200 uA) into 1.7 kohm, so it settles quickly and keeps the gain with a 0.3 V swing. The hold capacitors are 1.4/1.4 um n gate capacitors of about 16 fF behind 6 um p switches, so the held edge adds little delay of its own. The sampler draws 655 uA at tt in place of 524 uA.

The sampler bench gives these figures. A negative delay means that the held edge comes after the sampling edge.

| Corner | Clock delay at 800 and 600 MHz before (ps) | After (ps) | Sign before and after | Gain at 800 and 600 MHz before (mV/ps) | After (mV/ps) |
|---|---|---|---|---|---|
| tt | -33.3, -43.4 | -6.0, -6.9 | 1, 1 | 2.513, 2.184 | 2.515, 2.304 |
| ss | -49.6, -68.7 | -13.6, -18.0 | 0, 1 | 2.607, 2.316 | 2.395, 2.438 |
| ff | -9.0, -11.4 | +13.1, +14.5 | 1, 1 | 2.168, 1.962 | 2.202, 1.970 |
| ss, -40 C, 1.71 V | 53.3 (largest) | -10.0, -15.2 | 1, 1 | | 2.660, 2.411 |
| ff, -40 C, 1.89 V, high R and C | 90.7 (largest) | -26.8, -28.9 | 0, 1 | | 2.917, 2.655 |

The figures before come from `signoff sim signoff/aarphi.toml sampler --corner C` at commit ad3f775, and for the two crossings from `make crossings` at commit 4bdd9da. The figures after come from the same command at commit a146b98, with the crossings run through a copy of the configuration that includes the crossing corners in place of the locked ones. The other two crossings give +32.2 and +31.0 ps at ss, 125 C, 1.71 V with low resistors and capacitors (14.1 ps before), where the resistors run fast against slow transistors, and -3.0 and -5.3 ps at ff, 125 C, 1.71 V (30.4 ps before). Both keep the right sign, with gains of 1.581 and 1.806 mV/ps at 800 MHz.

The detector offset runs (`signoff sim signoff/aarphi.toml offset --corner tt`, commit a146b98) give a worst offset of 21.34 ps over the 16 seeds, against 14.87 ps at commit ad3f775. The added devices change every later draw of the fixed seeds, so the two sets cannot be compared seed by seed. A scratch run of the same deck over 32 more seeds (17 to 48) at both commits gives a spread of 10.0 ps (one sigma, mean -0.3 ps) for the new sampler against 9.3 ps (mean +2.5 ps) for the old, and a worst offset of 26.0 ps against 30.9 ps, so the change leaves the offset's spread about where it was.

## Not in this release

The rebuilt sampler is not in this release, and `analog/spd.spice` keeps the matched sampler of the previous one, so `sampler_sign` and `sampler_clock_delay` stay in `signoff/pending` at ss. Its new devices move the fixed mismatch seeds onto other devices, and the worst of the 16 seeds at tt rose from 14.87 to 21.34 ps, which with the nominal static error of about 3 ps leaves the static error row at tt within 1 ps of its 25 ps limit. The closed loop and the offset runs at ss and ff were not run with it. The spread of 32 further seeds shows that the sampler change does not widen the offset, but that the detector offset's one-sigma value of about 10 ps puts the worst of 16 seeds near the limit whichever devices the draws fall on. The offset has to come down before either this sampler or the PTAT window of the drift note can go in.

## With the paired pump: the held level, not yet merged

The rebuild was made beside the pump of its time. Put beside the paired pump, whose input pairs compare like sides of the two paths, it held its nodes from 1.47 V up to the supply, 1.81 V, at tt, and the pairs' sources rose to between 0.76 and 1.05 V against about 1.0 V on their drains. The pairs ran near triode, and the pump's charge per picosecond of error fell from 0.667 to 0.454 fC (scratch copies of the offset deck without mismatch, with the pump of attempt 10 in the note on the detector offset). A resistor of about 1.3 kohm from the supply to the top of each second stage's loads, carrying that stage's whole tail, puts the held nodes between 1.17 and 1.48 V and gives the pairs about 0.25 V of drain headroom; the slope came back to 0.634 fC/ps. A common-mode difference between the two paths' resistors moves both pairs alike, toward `x` in one and toward `y` in the other, so it cancels at the output, and the p switches keep at least 1.1 V of gate drive at 1.17 V.

With the resistors, the sampler bench gives a clock delay of -1.1 and -7.0 ps at tt, -13.0 and -23.2 ps at ss and +18.6 and +16.8 ps at ff, at 800 and 600 MHz, with the right sign everywhere, and gains of 2.577, 2.550, 2.369, 2.415, 2.587 and 2.578 mV/ps (`signoff sim signoff/aarphi.toml sampler --corner C`, commit 06b4c23, on a branch that is not merged). But the closed loop with this sampler beside the paired pump gave static errors of 22.09 ps at tt (2.97 + 19.12), 32.01 ps at ss (5.79 + 26.22) and 19.81 ps at ff (0.65 + 19.16) (`signoff sim signoff/aarphi.toml loop --corner C --at fin=800e6`, commit 2ec2aaf, on a branch that is not merged), so it stays out, for the reason in the section above.
