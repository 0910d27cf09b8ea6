# loop bench: a recovered operating point voided the run

## Cause

`make loop FIN=700e6` at tt stopped before the closed loop (commit 6da0969). ngspice printed `Warning: Dynamic gmin stepping failed` for the loop deck's operating point, then `True gmin stepping completed`, and went on. The runner voids a run on any log line with `failed`, so it threw away an operating point that had been found.

## Fix

A failed stepping method no longer voids the run when a later method of the same operating point completes before any error. A stepping failure followed by an error, or by every method failing, still voids it. The short tests of the runner hold the three cases, and the rerun at 700 MHz locked (static error 2.02 ps, commit ee63e39).
