# block fit: no usable level for one band at a crossing

## Cause

At the crossing of fast transistors with high resistors and capacitors at -40 C and 1.89 V, the block fit of the 800 MHz loop run stopped with `band 6 at 125 C and 600 MHz: only 0 usable vctl level` (`make crossings`, commit 4bdd9da). The fit also sweeps the line at 125 C for the drift cases, and at that temperature with this process and supply band 6's delay leaves the range the fit accepts at every level, so the model has no curve for it and the loop run at that crossing gave no figures.

## Fix

Not fixed. The fit should hold a band that is out of range at a drift temperature as unreachable there, rather than stop, so that the search and the drift cases can treat it as a band that cannot lock.
