# loop bench: at ff, 125 C, 1.71 V the searched band stops short of half a period

## Cause

At the crossing `ff_hot_low` (ff, 125 C, 1.71 V, low RC) and 800 MHz the loop bench picked band 3, the slowest band short of half a period by more than 80 ps at `vprobe` (493.1 ps, against 556.1 ps for band 4). Band 3 reaches only 615.8 ps at `vhi`, so the loop drove `vctl` to 0.911 V, above `vhi` (0.888 V), and the bench read the loop as not locked, with a static error of 1.12 ps (`signoff sim` of the crossing configuration, loop, `--corner ss_cold,ff_hot_low --at fin=800e6`, commit ae52518, schematic). The repaired stage's larger band steps and the small tuning range of band 0 to 3 at this crossing (smallest tuning ratio 1.373) leave no band that both passes the search's 80 ps rule and reaches half a period inside the window. At the same crossing the short flop's own skew is 49.1 ps (crossing record, commit 4bdd9da), with which band 4 would pass the rule, so the chip's search, which uses the flop, would likely take band 4. The bench's fixed 80 ps is the largest skew of the plan.

## Fix

Not made. The bands' overlap at the probe voltage has to cover the short flop's largest skew at this crossing, for example by a larger tuning range of the fast bands at 125 C (a smaller resistor in parallel with the pfet costs the slow end's gain) or by a smaller band step in the fast bands. The case stands in `signoff/pending` under the crossings.
