# Extracted line: every finger a transistor, and CI took 49 minutes

## Cause

Magic's extraction of the drawn line stage and bias lists every finger as a transistor of its own: 60 in the stage, where the schematic has 21 instances (the switch pair is 16 fingers of 6 um, the tail 14 units, the PMOS loads and clamps two fingers each), and 58 in the bias, whose 38-finger mirror array alone replaces four instances. The schematic's `m` instances cost ngspice one model evaluation each, and the fingers cost one each. With the extraction that `signoff` makes, CI of commit 23525d4 (`.ci/run` on a clean clone with an empty HOME) took 48.7 minutes on 8 cores and 328 CPU-minutes, against 27.0 minutes and 182.8 CPU-minutes on the schematic (CI of commit ae52518). The closed loop at tt and 800 MHz took 26.4 CPU-minutes against 14.9, and the spec check 2739 s against 1502 s.

## Fix

`make layout` now extracts both cells with `signoff extract` and merges each group of fingers that share their nets, model, width and length into one instance with `m` and `mult` equal to the count (`layout/merge_fingers.py`). A finger whose drain and source are swapped joins its group with its junction areas swapped, and each merged instance carries the group's mean junction areas and perimeters, so the total is kept. `mult` scales the kit's mismatch as the schematic's instances do. The merged netlist keeps every net and every capacitor, and both configurations give it to `signoff` as the cells' `extracted` netlist, which `signoff` matches against the schematic. The stage goes from 60 transistors to 20 and the bias from 58 to 21.

The drawn line's rows are the same to the digits printed with and without the merge (stage bench at tt, ss and ff: 89.02, 115.13 and 67.02 ps in the fastest band and 264.00, 291.24 and 224.62 ps in the slowest; bias start 316.6, 302.8 and 229.9 ns; `signoff run signoff/dl_drawn.toml --only drc,lvs,pex,spec`, commit 947cd8c, against CI of commit 23525d4). The closed loop at tt and 800 MHz took 19.0 CPU-minutes (`signoff sim signoff/aarphi.toml loop --corner tt --at fin=800e6`, commit 947cd8c), with the same static error of the nominal loop (3.27 ps), gain (0.0878) and bandwidth (13.8 MHz). Its worst detector offset of 16 seeds moved from 19.60 to 15.43 ps, because each seed's draws fall on other devices once the netlist holds fewer instances.
