# Stage bench: a tail current read without sign-off's ngspice settings

## Cause

The stage bench copies the tail current of `dl_bias` at each corner into a plain mirror. The first currents were read in scratch operating-point runs of the `dl_bias` schematic started by hand, without the `.spiceinit` that sign-off gives ngspice, which selects the HSPICE-compatible mode. At ss that run gave 86.21 uA in `xref` and `vbn` = 0.9492 V, where the bias bench under sign-off read `vbn` = 0.9476 V at its operating point, and at ff `vbn` moved by 1.6 mV the same way (commit 39dd376, schematic). A hand-started copy of the bias bench's own deck gave 0.9492 V again, so the difference came from the settings and not from the loads.

## Fix

The currents were read again with `SPICE_USERINIT_DIR` pointed at a sign-off run folder's `spice` folder: 101.9 uA at tt, 86.14 uA at ss and 117.8 uA at ff. Only the ss figure changed. Scratch copies of a bench deck are now run with the same setting before their figures are compared with a bench.
