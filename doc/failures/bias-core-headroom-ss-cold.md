# dl_bias: the core runs out of headroom at ss and -40 C

## Cause

At ss, 1.71 V and -40 C the core's PMOS mirror diode `xp1` needs 1.03 V of source-gate voltage at its 10 uA, and `xm1`'s gate-source voltage takes 0.66 V, which leaves 22 mV across the follower `xm2` and 0.12 V across `xp2`. Both leave saturation, and the core reference `core_ref` settles at 0.661 V, below its 0.669 V at 27 C, where it should be about 30 mV higher than at 27 C as it is at tt and ff. An operating point of `dl_bias` alone in a scratch deck gave these figures, with the window's low edge 1.301 V below VDD at -40 C against 1.322 V at 27 C. The tail reference `vbn` is 0.979 V there.

The diode ran at W/L 2 with 0.36 V of overdrive, and that overdrive, the follower and the reference voltage did not fit in 1.71 V. The same scratch deck at commit 6004210 also left `xp2` below saturation at 1.71 V at tt and -40 C (Vds - Vdsat of -59 mV) and only 12 mV above it at ss and 125 C. At 1.71 V `xm1` carried 60 % of the diode's current at ss and -40 C and 86 to 97 % at the other corners and crossings, so the window and the tail at 1.71 V sat low and rose with the supply.

The squeeze held the window at ss nearly flat over temperature, which is why the drift cases passed at ss while they failed at tt and ff (see the note on the band search and temperature drift).

## Fix

The mirror pfets `xp1` to `xp4` are now units of 16/4 um: two each for `xp1`, `xp2` and `xp3` and thirty for `xp4`, which keeps every mirror ratio and one length for all of them. At W/L 8 the diode needs 0.86 V at ss, -40 C and 1.71 V. The follower `xm2` is four 4/1 um devices, which lowers its saturation voltage and gives `xp2` more room. `xra` is 0.9 % longer (l = 69.3 um) to bring the tail at tt and 1.8 V back to within 0.5 % of its old value. The start-up pull-down `xsu` is four times wider (1.68/4 um), because with the old width the larger mirror gate delayed the core by 0.17 to 0.32 us after `en` rose. With the wider device the core is within 5 % of its current 0.18 us after `en` rises at tt, ss, ff and ss at -40 C (0.22 us before the change), but the tail still takes up to 0.31 us longer to settle within 1 % (0.92 us at ss against 0.61 us), because the mirror gate holds four times the gate area.

A first try with units of 8/2 um gave the same headroom. The shorter mirror devices made the window's copy up to 5 % larger than the core current at 125 C (1 % before), so the 4 um length was kept.

The scratch operating points of commit d0b0972 give the smallest Vds - Vdsat at 1.71 V over tt, ss and ff at -40 and 125 C below. The runs of `signoff sim` on a scratch deck bench of the bias alone (`--corner tt,ss,ff --schematic --at temp=-40,125 --at vdd=1.71`, same commit) gave the same margins within 1 mV.

| Device | Before, commit 6004210 (mV) | After, commit d0b0972 (mV) | Where, after |
|---|---|---|---|
| `xm1` | 1032 | 932 | ff, 125 C |
| `xm2` | -208 | 80 | ss, -40 C |
| `xp1` | 285 | 215 | ff, 125 C |
| `xp2` | -159 | 154 | ss, -40 C |
| `xp3` | 559 | 745 | ff, -40 C |
| `xp4` | 332 | 530 | ff, 125 C |
| `xm3` | 476 | 477 | ff, 125 C |
| `xm4` | 229 | 198 | ss, -40 C |
| `xref` | 599 | 600 | ff, 125 C |
| `xmsd` | 587 | 587 | ff, 125 C |
| `xmsub` | 626 | 627 | ff, 125 C |

The core's branches now agree within 3 % (`xm1` carries 0.971 of `xm2`'s current at ss, -40 C and 1.71 V). The same deck found the ss process with low resistors at -40 C, which is no corner and no crossing, with 6 mV across `xm2` (-275 mV before).

The window edges and the tail moved where the core had been squeezed: at 1.71 V and ss, -40 C the low edge is 1.371 V below VDD instead of 1.301 V, and the tail is 107.0 uA instead of 100.1 uA. Where it had not been squeezed (`xm1` at 95 % or more of the diode's current), the edges moved by -0.03 to +1.15 % and the tail by -2.83 to +1.96 %. The largest tail changes are at the crossings with the other resistor corner (-2.8 % at ff with high resistors and capacitors, +2.0 % at 1.89 V at ss with low ones), The tail is fifteen times the core current less the slope branch's current, so it moves 1.4 times as much as the copy. At ff with high resistors, -40 C and 1.8 V the copy ratio fell from 15.30 to 15.10, and the longer `xra` took another 0.9 %. The old `xp4` was built of 4 um half units beside an 8 um diode, and that width difference alone raised the ratio by 2 % there and by 1 % at ff with low resistors (15.30 against 15.01 and 15.12 against 14.97 with 8 um units in the same scratch deck). The new `xp4` uses the diode's own unit. The supply slope branch is unchanged. From 1.71 to 1.89 V the tail now falls by 0.57 % for each 1 % of supply at tt (0.49 % before, when the squeezed core still gained current with the supply), and from 1.8 to 1.89 V by 3.10 % (2.96 % before).

The line bench (`signoff sim signoff/aarphi.toml line --corner C`, schematic) gave these figures at commits 6004210 and d0b0972. The ripple bench at ss (`signoff sim signoff/aarphi.toml ripple --corner ss`) gave 0.52 ps pp of added ripple before and 0.40 ps pp after.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| band_low (MHz) | 374.2 | 376.8 | 278.5 | 281.1 |
| band_high (MHz) | 1102.6 | 1104.7 | 829.9 | 836.4 |
| band_overlap (%) | 53.9 | 53.3 | 41.1 | 41.1 |
| band_span | 3.87 | 3.851 | 3.695 | 3.692 |

The window's low edge that the line bench reads (`window_vsg_low_v`) agrees with the scratch operating points within 1 mV at both corners. At the crossings the line moved with the bias. At `ss_cold`, where the squeezed core had held the tails 6.4 % low, the line is 7 to 8 % faster: the slowest band's lowest frequency went from 218.2 to 234.4 MHz and the fastest band's highest from 960.3 to 1037.7 MHz, with the band span at 5.904 (5.867 before). At `ff_rc_high`, where the tail fell by 2.8 %, the lowest frequency went from 380.3 to 385.6 MHz, the highest from 1223.0 to 1220.3 MHz, the overlap from 62.4 to 60.4 % and the band span from 4.367 to 4.294. These are runs of `signoff sim build/crossings.toml line --corner C`, with the crossings' corners put in as for `make crossings`, at commits 6004210 and d0b0972. The closed loop and the model at the crossings were not run again.
