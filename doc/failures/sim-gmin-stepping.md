# loop bench: a recovered operating point voided the run

## Cause

`make loop FIN=700e6` at tt stopped before the closed loop (commit 6da0969). ngspice printed `Warning: Dynamic gmin stepping failed` for the loop deck's operating point, then `True gmin stepping completed`, and went on. The runner voids a run on any log line with `failed`, so it threw away an operating point that had been found.

## Fix

A failed stepping method no longer voids the run when a later method of the same operating point completes before any error. A stepping failure followed by an error, or by every method failing, still voids it. The short tests of the runner hold the three cases, and the rerun at 700 MHz locked (static error 2.02 ps, commit ee63e39).

## The transient operating point

The closed loop at ff, 800 MHz stopped at its operating point on the merge of the rebuilt sampler, the PTAT window and the pump with larger diodes (commit 06b4c23). With `vctl` held by `.ic`, ngspice printed that dynamic gmin, true gmin and source stepping had each failed, then `Transient op finished successfully`, its last method, and went on. A rerun that let the transient method count as a completed operating point locked, but it started with `vctl` at 0.874 V instead of the preset 0.636 V, 12.3 ps from lock instead of 125 ps, and its model comparison read 144% (`signoff sim signoff/aarphi.toml loop --corner ff --at fin=800e6`, commit cf5c7db). The transient method leaves the `.ic` out, so the runner was right to void the run, and it still does; a short test now holds that case.

The deck converged when run by hand, because the run folder's `.spiceinit`, which sign-off points ngspice at, selects the HSPICE-compatible mode. With it, the same deck fails each stepping method. With the `dl_bias` of the release before (no PTAT cell) it converges by dynamic gmin stepping; with the old `spd` or the old `cp` it does not (scratch copies of the deck). The PTAT cell's loop has a second state at zero current, which the Newton steps of each gmin step did not leave within ngspice's default of 100. With 500 (`itl1=500` on the loop deck's options line) dynamic gmin stepping completes with `vctl` at the preset; more source or gmin steps alone did not help (scratch copies of the deck with sign-off's `.spiceinit`). The PTAT window is not in this release (see the note on the band search and drift), and the larger Newton limit goes into the loop deck with it.
