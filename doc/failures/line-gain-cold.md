# dl_stage: the line's high gain at ss and -40 C does not come from the slow end's swing

## Cause

At the crossing `ss_cold` (ss, -40 C, 1.71 V, high RC) the closed loop corrects 0.165 of its error a cycle at 800 MHz and 0.221 at 600 MHz, the highest loop gains of any corner. The swing of 1.0 V at the slow end of the window was thought to cause the line's high gain there. The line bench shows that the lock points lie elsewhere. On the stage of commit 6004210, `line_trim` at `ss_cold` trims band 2 at a `vsg` of 1.167 V, where the swing is 367 mV and the gain 862 ps/V. Trimmed to 600 MHz in band 5 the line sits at 1.199 V with 1091 ps/V (a scratch copy of the bench that trims a given band at a given frequency, in `build/scratch`). Both points are in the fast half of the window (0.869 to 1.301 V), where the swing stays below about 0.6 V.

The gain is high because the pfet load's threshold rises at -40 C while the window does not move, as the bias core holds its reference near zero temperature coefficient. The pfet then runs with less overdrive at the same `vsg`, and the delay moves more for each volt. The gain over the delay is 1.38 /V at `ss_cold` against 0.87 /V at ss (125 C), both at 800 MHz on the trimmed band.

## Fix

Not made in the stage. The swing clamp (see the note on the switch pair at the slow end) flattens the delay only where the swing passes about 0.65 V. The table gives the line at `ss_cold` trimmed to half a period at 800 MHz in each band that reaches it, before and after the clamp and the new bank (the stages of commits 6004210 and 1d8e502, the same scratch copy of the bench). The bands differ between the two, because the bank's steps grew.

| Band | `vsg` at lock, 6004210 (V) | Gain, 6004210 (ps/V) | `vsg` at lock, 1d8e502 (V) | Gain, 1d8e502 (ps/V) |
|---|---|---|---|---|
| 0 | 1.048 | 1087.5 | 0.924 | 511.4 |
| 1 | 1.110 | 1021.2 | 1.036 | 1077.1 |
| 2 | 1.167 | 862.6 | 1.103 | 1029.0 |
| 3 | 1.232 | 701.1 | 1.171 | 843.2 |
| 4 | | | 1.268 | 613.7 |

Only a lock near `vhi` gains from the clamp. A clamp of twice the width (24/0.15 um) lowered the swing at `vhi` at ss, -40 C by only 30 mV in the operating-point deck (0.798 against 0.828 V), so a wider clamp does not reach the middle of the window either. A smaller resistor would lower the gain at every corner, and with it the loop gain at ff, 125 C, 1.71 V, low RC, which is already below the planned 0.05. A window whose edges follow the pfet's threshold with temperature would hold the cold lock points at the overdrive of the hot ones. That window would come from the bias core.
