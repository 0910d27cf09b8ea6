# Segmented bias resistors cut the core current

## Cause

The first draft of `layout/dl_bias.tcl` (not committed) drew every resistor of `dl_bias` as series segments of the 0.35 um high-poly unit, 9 to 9.9 um long and joined on metal 1, so that all segments had about the same length. `xra` was seven segments of 9.9 um. LVS matched, because the series segments are merged to the schematic's lengths. The kit's model, however, gives each instance its own head resistance (345.8 ohm um over the effective width, about 0.7 kohm) and 0.247 um more body, about 1 kohm in all. Each joint therefore adds about 1 kohm, and `xra` grew by about 6 kohm, or 8 %.

An operating point at tt on that extraction (scratch deck `build/scratch/startup/extracted_op.spice`, the block alone at 1.8 V with `en` on `vdd`) gave a supply current of 204.0 uA against 221.4 uA for the schematic, `vbn` at 0.9356 V against 0.9554 V, and `vlo` at 0.4938 V against 0.4781 V.

A serpentine drawn by the kit's generator was also tried in a scratch cell. Five legs of 18.7 um extracted as l = 89.86 um against the 93.5 um drawn, which LVS refuses (3.9 %).

## Fix

Each resistor is one straight bar, laid along x. The window string `xr1`, `xr2`, `xr3` runs end to end on one line and `xra` lies beside `xr1` on the next, with `xrsl` after it. The same operating point on the extraction of commit 5c232cc equals the schematic's to four digits: supply current 221.4 uA, `vbn` 0.9554 V, `vlo` 0.4781 V, `vhi` 0.9169 V.
