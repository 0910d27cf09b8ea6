# Logic: calibration done with the line out of lock

The logic bench case `lock_lost_before_verdict` forces the tap flops to 010, a harmonic reading, as soon as the sequencer enters Track at 700 MHz, 975 ns before the range verdict. Run against the RTL and driver of commit 6b0dc61 (`signoff sim signoff/aarphi.toml logic` on a scratch copy with the bench of commit 321f4ea and the old `rtl/` and `sw/`), `dll_calibrate` returned `DLL_OK` with `STATUS` 0xc14, which is `CAL_DONE` and `FALSE_LOCK` set with `LOCKED` clear.

## Cause

The register block finished a calibration as done on the sequencer's phase alone, once the verdict was in range and the phase was Track. The sequencer stays in Track after the line leaves lock and only raises its false-lock flag, so the calibration ended done. The driver checked only `CAL_DONE` and `CAL_FAIL` and reported success.

## Fix

When the verdict is in range and the sequencer is in Track, the register block sets `CAL_DONE` only if the line is locked with no false lock. Otherwise the calibration fails with `NO_LOCK`, `FALSE_LOCK` shows the sequencer's flag, and the sequencer is aborted, so the line is parked as after a range failure. The driver reports success only with `CAL_DONE` and `LOCKED`, and it returns `DLL_ERR_FAIL` with `NO_LOCK` when `CAL_DONE` is set without `LOCKED`. With the fix (`make bringup`, commit 321f4ea) the case ends with `DLL_ERR_FAIL`, reason `NO_LOCK`, `FALSE_LOCK` set, `ctl_reset` asserted, and a second calibration with the taps clean ends locked.
