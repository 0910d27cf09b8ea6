# Logic: calibration judged on a stale status word

The logic bench case `lock_lost_sweep` brings the loop up at 700 MHz with a 50 MHz APB clock and forces the tap flops to 010, a harmonic reading, at 20 ns steps from 300 ns before the reference monitor's range verdict up to the verdict itself. It was run against the RTL and driver of commit 2043931 with the bench of commit dc0f489 (`build/venv/bin/python bench/logic/run.py logic --case lock_lost_sweep` on a scratch copy, with the case's check taken out so that every step ran).

| Loss before the verdict | Driver | `STATUS` | `STATUS` 1 us later | `ctl_reset` |
|---|---|---|---|---|
| 300 to 180 ns | `DLL_ERR_FAIL`, `NO_LOCK` | 0xcd8 | 0xcd8 | 1 |
| 160 ns | `DLL_ERR_FAIL`, `NO_LOCK` | 0xcc8 | 0xcc8 | 1 |
| 140 to 100 ns | `DLL_ERR_FAIL`, `NO_LOCK` | 0xc14 | 0xc14 | 0 |
| 80 ns | `DLL_ERR_FAIL`, `NO_LOCK` | 0xc04 | 0xc14 | 0 |
| 60 to 0 ns | `DLL_OK` | 0xc05 | 0xc14 | 0 |

0xcd8 is `CAL_FAIL` with `NO_LOCK` and `FALSE_LOCK`, 0xc14 is `CAL_DONE` and `FALSE_LOCK` with `LOCKED` clear, and 0xc05 is `CAL_DONE` and `LOCKED`. From 140 ns on, the line was left running out of lock, and from 60 ns on the driver reported success.

## Cause

The register block ended the calibration on the APB clock, from the sequencer's lock and false-lock bits in the status word. That word crosses with a toggle handshake, so a change first waits for the handshake in flight and then passes two synchroniser stages, and the false-lock flag itself needs two dirty logic cycles. The word that the verdict read could therefore be up to about 170 ns old.

## Fix

The in-range verdict goes to the sequencer through a two-flop synchroniser, and the sequencer ends the calibration from its own lock detector in the cycle in which the verdict reaches it. It ends done when the line is locked with no false lock, and otherwise fails with `NO_LOCK` and `FALSE_LOCK` and parks the line. A verdict that comes before lock is kept, and the sequencer ends done at lock. The register block takes the result through a synchronised finished flag, with the reason as a held word, and shows `LOCKED` and `FALSE_LOCK` through synchronisers of their own.

With the fix (`signoff sim signoff/aarphi.toml logic --out build/runs/logic`, commit dc0f489) all 16 steps end with `DLL_ERR_FAIL`, `NO_LOCK`, `FALSE_LOCK` and the line parked. A line that leaves lock after `CAL_DONE` clears `LOCKED` 50 to 70 ns later and sets `FALSE_LOCK` 90 to 110 ns later (case `false_lock_flags`, same run).
