# Band search: a band chosen cold does not lock hot

The model fitted at tt (`make model-params`, commit b116cb5; `model/cases.py` on `tests/cases/model_tt.json`) runs the band search at one temperature and then looks for the lock point of the chosen band at another. With the search at -40 C, 19 of the 21 frequencies from 600 to 800 MHz had no lock point inside the window at 125 C, and with the search at 27 C, 8 of 21. The model bench's drift cases (calibrate at one extreme, drift to the other over 10 us and back, at 600, 700 and 800 MHz) held all 6 at ss, 4 of 6 at ff and not all at tt, worst error 23.0 ps (`signoff sim signoff/aarphi.toml model --corner C`, CI of commit 41a190d).

| Input | Band chosen at -40 C | Delay at `vlo`, -40 C | Delay at `vlo`, 125 C | Half period | `vlo` at -40 C and 125 C |
|---|---|---|---|---|---|
| 700 MHz | 7 | 621.9 ps | 772.2 ps | 714.3 ps | 0.451 V, 0.552 V |
| 800 MHz | 5 | 541.5 ps | 677.7 ps | 625.0 ps | 0.451 V, 0.552 V |

## Cause

The fast end of every band is set by the PMOS loads, whose mobility falls with temperature. At a fixed `vctl` of 0.443 V, band 5 slows from 538 ps at -40 C to 644 ps at 125 C (tt, 800 MHz), and band 0 at ff from 266 ps to 361 ps. The slow end is set by the resistors and barely moves (869 ps and 852 ps at `vhi` in band 5). The window's edges then made it worse. They were the core reference (the gate-source voltage of `xm1`, which falls with temperature) times a resistor ratio, so `vlo` rose by 101 mV from -40 C to 125 C at tt and by 105 mV at ff. At `vlo` band 5 thus slowed by 25.7% at tt and band 0 by 45% at ff, while the tuning range shrank from 1.61 to 1.26 (band 5, tt).

A band searched cold holds hot when its hot delay at `vlo` stays below half a period. The search only promises that its cold delay at the probe is below half a period less the skew, so this needs D(hot, `vlo`) / D(cold, probe) <= 1 / (1 - 2 skew / T), which is 1.106 at 800 MHz and 1.078 at 600 MHz. A band searched hot holds cold when D(cold, `vhi`) / D(hot, probe) >= s / (1 - 2 skew / T), where s is the step to the next slower band (7.4% to 13.4% at tt, from the line bench). Together these ask D(cold, `vhi`) / D(hot, `vlo`) >= s D(hot, probe) / D(cold, probe), and the skew drops out. The requirement is therefore on the span from the hot fast end to the cold slow end, not on the tuning ratio at one temperature. It was 1.28 in band 5 at tt and 1.21 to 1.26 at ff, against about 1.06 times a probe drift of 1.2.

ss held only because its core reference is squeezed at -40 C, which keeps its window nearly flat over temperature (see the note on the bias core's headroom).

## Attempts

The attempts were judged on the fitted models of CI's run of commit 41a190d at tt, ss and ff, with the line tables replaced by a denser scratch sweep (the block fit's line staircase decks over 0.30 to 1.05 V at tt, 0.27 to 0.945 V at ss and 0.42 to 1.17 V at ff, 75 mV steps, every band at 600 and 800 MHz, -40 C, the corner's temperature and 125 C). Each attempt's window came from an operating point of `dl_bias` at each corner and temperature. A case holds when the band that the search picks at one extreme has a lock point inside the monitor's thresholds at the other, checked at 600 to 800 MHz in 10 MHz steps, 42 cases a corner.

| Attempt | tt | ss | ff |
|---|---|---|---|
| as it was, probe a fifth of the window above `vlo` | 22 of 42 | 42, 64 mV margin | 35 of 42 |
| probe at 0.4 of the window | 42, 12 mV | 37 of 42, no band short hot from 760 MHz | 29 of 42 |
| lower string of `res_generic_nd` | 42, 10 mV | 18 of 42 | 42, 9 mV |
| lower string half `res_generic_nd` | 42, 10 mV | 38 of 42 | 37 of 42 |
| PTAT share in the lower string (the fix) | 42, 62 mV | 42, 105 mV | 42, 31 mV |

Moving the probe up reserves more of the hot slowdown, but at ss the search at 125 C then finds no band short above 750 MHz, and band 0's delay at the probe grows by 6.2%, which would put `band_high` near 788 MHz. At ff no fraction helps, because band 7, the slowest, is short at the cold probe at 800 MHz and is too slow at the hot `vlo` whatever the probe does.

A resistor whose temperature coefficient differs from `res_high_po` in the lower string gives the lower edge and the probe their own slope. `res_generic_nd` rises by 0.142%/K against 0.054%/K, but its corners spread by 10% against 14%, so at ss the window rose and at ff it fell by 40 to 70 mV, which is the wrong way at both. `res_xhigh_po` measured 15.76 kohm at -40 C, 27 C and 125 C in ngspice 45 (the kit gives its body resistance as an expression of the node voltages, and the model card's tc1 is not applied), so it cannot carry a designed slope that silicon would not share. `res_iso_pw` passed 4 to 9.5 uA with no voltage across it in the same scratch deck and was not used.

A diode-connected `pfet_01v8_lvt` as the reference of the lower edge (1/2 um at 10 uA) fell by 0.68 mV/K, the same sign as the core, and its process spread put `vlo` at 0.29 V at ss, -40 C, below the pump's compliance.

## Fix, not yet merged

The lower string (`xr2`, `xr3`, probe and `vlo`) now hangs on its own copy of the core current plus a PTAT current of about 3 uA at 27 C from a delta-Vgs cell with a start-up (`xna`, `xnb`, `xrp`, `xpa`, `xpb`). The PTAT share is about a quarter of the lower string's current at 27 C. It is a ratio of two `res_high_po` resistors times a gate-source difference, so it does not move with the resistor corner. `vhi` keeps the core reference alone on `xr1`. At 27 C the window is where it was (tt: 0.483, 0.569 and 0.918 V against 0.482, 0.575 and 0.919 V), and the block draws 28 uA more. From -40 C to 125 C `vlo` now falls by 63 mV at tt instead of rising by 101 mV.

| Corner | -40 C `vlo`, `vprobe`, `vhi` | 27 C | 125 C |
|---|---|---|---|
| tt (1.8 V) | 0.506, 0.591, 0.888 V | 0.483, 0.569, 0.918 V | 0.443, 0.531, 0.963 V |
| ss (1.71 V) | 0.471, 0.552, 0.835 V | | 0.358, 0.446, 0.860 V |
| ff (1.89 V) | 0.593, 0.678, 0.989 V | | 0.531, 0.619, 1.066 V |

These come from the block fit's window run (`signoff sim signoff/aarphi.toml model --corner C`, commit 932f7b6). The lowest `vlo`, 0.358 V at ss and 125 C, stays 48 mV above the pump's compliance edge of VDD - 1.4 V.

With the fix the model bench's drift cases hold at every corner, and the drifted lock points keep clear of the monitor's thresholds over 600 to 800 MHz in 10 MHz steps.

| Corner | Drift cases held | Worst error | `drift_margin_mv` | `bandwidth_mhz` | Run |
|---|---|---|---|---|---|
| tt | 6 of 6 | 0.50 ps | 57.1 | 21.40 | `make model-params`, then `model/cases.py --params tests/cases/model_tt.json`, fit at commit eb0ff03 |
| ss | 6 of 6 | 0.80 ps | 105.5 | 16.66 | `make model CORNER=ss`, commit 932f7b6 |
| ff | 6 of 6 | 0.52 ps | 29.9 | 23.47 | `make model CORNER=ff`, commit 932f7b6 |

The line bench at ss gives `f_high_mhz` = 879.9 against 829.9 before, because the probe is lower at 125 C, with `f_low_mhz` = 278.8, `overlap_pct` = 49.7 and `band_span_ratio` = 3.914 (`signoff sim signoff/aarphi.toml line --corner ss`, commit 932f7b6). The ff margin is the smallest. There band 7 searched at 125 C and 600 MHz locks at -40 C 29.9 mV below the monitor's high threshold, and band 7 searched at -40 C and 800 MHz locks at 125 C 41.6 mV above the low one. A stage whose fast end slows less with temperature, or whose delay from the hot `vlo` to the cold `vhi` spans more than about 1.3, would widen it.

The lowest `vlo` at the crossings is 0.333 V, at ss transistors with low resistors and capacitors, 1.71 V and 125 C (operating point of `dl_bias` alone in a scratch deck), 23 mV above VDD - 1.4 V.

## Not in this release

The PTAT window was built and run as above, and it is not in this release: `analog/dl_bias.spice` keeps the window of the previous release. With it merged beside the paired pump, the loop bench at 800 MHz gave a worst detector offset of 22.52 ps at ss and 20.05 ps at tt over the 16 mismatch seeds, so the static error row read 28.15 ps at ss against its limit of 25 ps (`signoff sim signoff/aarphi.toml loop --corner C --at fin=800e6`, the merge of the PTAT window, the paired pump and the bench changes of this round). The paired pump alone gave 15.84 and 14.57 ps (commit 814863d). The PTAT cell adds devices to `dl_bias`, which the offset bench draws mismatch for, so the same seeds fall on other devices; the offset itself was not found to depend on the window. The model bench at that merge held all 6 drift cases at tt, ss and ff (`signoff sim signoff/aarphi.toml model --corner C`). The worst of 16 seeds moves by about 5 ps when the draws move, so the static error row has too little margin at ss to take the PTAT window until the detector offset comes down.

A second merge, of the PTAT window with the rebuilt sampler (with its common-mode resistors) and the paired pump, ran again at every corner (commit 6fc35c2, on a branch that is not merged; `signoff sim signoff/aarphi.toml model --corner C` and `loop --corner C --at fin=800e6`). The model held all 6 drift cases at tt, ss and ff, with margins of 57.0, 105.4 and 29.8 mV to the monitor's thresholds, and its bandwidth stayed at 23.2, 17.4 and 27.0 MHz. The closed loop's static error read 18.32 ps at tt (2.97 + 15.35) and 26.86 ps at ss (5.78 + 21.09), so the static error row failed at ss again, and the window stays out until the detector offset comes down (note on the detector offset under mismatch). That merge also needed more Newton steps for the loop deck's operating point at ff, -40 C (note on the recovered operating point).
