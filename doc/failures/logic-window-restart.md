# Logic: a calibration written before the reference failed as below range

The logic bench case `late_reference` writes `CAL_START` with no reference, starts the reference 5 us later and expects the calibration to end locked. In the first run (`build/venv/bin/python bench/logic/run.py logic --case late_reference`, against a stand-in line model, with the RTL as first written, before commit 75103fd) the driver returned a failure with reason `BELOW_RANGE` 430 ns after the reference started.

The frequency window had been running while the reference was missing, so its last verdict was below range. The register block set `running` when the sequencer took the request and restarted the window on the same edge, as a registered pulse. The reference monitor therefore cleared the old verdict one APB cycle after `running` rose, and in that cycle the register block read the stale verdict as the result of the new calibration.

The window now restarts on the `CAL_START` write and when the reference appears, both of which come before the sequencer can take the request. No verdict from before the request can finish the calibration, and the case ends locked with `CAL_FAIL` clear. Because the window no longer waits for the acknowledge, this change and a range compare that takes one frequency bit an APB cycle (12 cycles where it had taken 24) moved the lock time from reset release in the bring-up cases from 3.36 us to 2.88 us.
