# block fit: a pump level's last cycle holds the next level's edge

## Cause

Once the fit stopped taking an unsettled pump level as settled, the model bench at tt stopped with `pump at 600 MHz, 27 C and 0.482 V, -750.0 ps: the charge has not settled: its last cycle moves by 5.1% of the largest charge` (`signoff sim signoff/aarphi.toml model --corner tt`, commit 7253878). The level's six cycles gave 27.26, 29.37, 30.02, 30.27, 30.38 and 32.12 mV on the 3.634 pF loop capacitance, so the first five close in and the sixth jumps. Most levels of every run show a jump in their last cycle, and the last level of the run at 600 MHz, -40 C and `vlo`, which no level follows, moved from -6.04 to -6.46 mV.

The fit counts a cycle's charge between two rising edges of the sampling clock. The tap edge that the next sample compares rises half a period after the reference, inside that span, so a level's last cycle already holds the next level's first tap edge, or the stop of the tap source after the last level. Before, with four cycles a level, the last cycle was kept as the settled charge wherever the steps did not close in quickly, and the -750 ps level at 600 MHz read 31.93 mV against 30.01 mV in the cycle before (the block runs of `signoff sim signoff/aarphi.toml model --corner tt` at commit 6b0dc61).

## Fix

Each level settles without its last cycle (`settled_levels` in `model/fit.py`). The band table, whose charges are taken between reference edges from the second level on, keeps its four cycles. The model bench then fitted every level at tt, ss and ff (`make model CORNER=C`).
