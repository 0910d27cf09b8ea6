# dl_stage: switch pair out of saturation at the slow end of the window

## Cause

Toward `vhi` the stage's triode pfet turns off and the 2.1 kohm resistor alone sets the swing. Where the pfet's threshold is highest (slow and cold) the resistor carries most of the 0.7 mA tail, and the low output falls below the switch pair's source by less than its saturation voltage. A scratch operating-point deck (four stages in a chain on `dl_bias`, `vctl` at `vlo`, `vprobe` and `vhi`, in `build/op`) gave these swings and switch pair margins (Vds - Vdsat of the conducting device) at `vhi` at 1.71 V, on the stage of commit 6004210:

| Process, resistors and capacitors | Temperature (C) | Swing (V) | Pair margin (mV) |
|---|---|---|---|
| tt, typical | -40 | 1.013 | -88 |
| tt, typical | 125 | 0.706 | 38 |
| ss, high | -40 | 1.160 | -150 |
| ss, high | 125 | 0.816 | -41 |
| ff, low | -40 | 0.892 | -26 |
| ff, low | 125 | 0.638 | 84 |

At the fast end of the window the same deck gave 0.33 to 0.38 V and at least 356 mV of margin. The line bench at the crossing `ss_cold` gave a swing of 871 mV on the trimmed band at `vhi` (`swing_vhi_mv` of `signoff sim` of the crossing configuration, `line_trim`, commit 6004210).

The pair's headroom is about its own gate-source voltage less its saturation voltage (0.82 V at ss, -40 C and 0.70 V at ss, 125 C), so the swing at the slow end may be about twice the fast end's at -40 C but less at 125 C. A smaller resistor cannot give that, because it also cuts the tuning range at ff, 125 C, 1.71 V, where a band already tunes by only 1.396 to 1.

A diode-connected `pfet_01v8` of 4/0.15 um from each output to vdd was tried first. Its threshold falls too fast with temperature: at ss it left 1.09 V of swing at -40 C and cut it to 0.76 V at 125 C.

## Fix

Each output has a diode-connected `nfet_01v8_lvt` of 12/0.15 um from vdd, with its body at vss. Its body-biased threshold falls with temperature about as fast as the pair's headroom does. With the canceller's 10 uA a side drawn from each output, the same deck gave the following at `vhi` on the stage of commit 1d8e502:

| Process, resistors and capacitors | Temperature (C) | Swing (V) | Pair margin (mV) | Tail margin (mV) |
|---|---|---|---|---|
| tt, typical | -40 | 0.764 | 102 | 538 |
| tt, typical | 125 | 0.637 | 101 | 517 |
| ss, high | -40 | 0.828 | 61 | 511 |
| ss, high | 125 | 0.705 | 59 | 483 |
| ff, low | -40 | 0.692 | 146 | 576 |
| ff, low | 125 | 0.578 | 139 | 535 |

A sweep of `vctl` over the window in 50 mV steps gave no smaller pair margin than 58 mV. The clamp leaves the fast end's swing within 3 mV. Added alone to the stage of commit 6004210, it slowed band 0 at `vlo` at tt from 345.3 to 354.4 ps, through its source junction, and left band 0's tuning at ff, 125 C, 1.71 V, low RC at 1.395 to 1 (a scratch copy of the line bench's deck that runs only band 0 and band 7, in `build/quick`).

At the crossing `ss_rc_low` (ss, 125 C, 1.71 V, low RC) the clamp alone lowered band 0's tuning ratio from 1.560 to 1.513 in the same scratch deck.

Two things remain. At the crossing `ss_rc_low` (ss, 125 C, 1.71 V, low RC) the bias gives 0.83 mA tails, and the pair keeps only 17 mV at `vhi`. And the clamp lowers the line's gain only where the swing passes about 0.65 V. At `ss_cold` the trimmed line locks nearer the fast end, where the swing is 358 mV at lock, so its gain at 800 MHz moved only from 862 to 843 ps/V (see the note on the line's gain at the cold slow end).
