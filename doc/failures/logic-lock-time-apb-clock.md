# Logic: lock time grew with the APB period

The model bench's preset cases release reset from 16 control voltages at 600, 700 and 800 MHz and time `LOCKED` from the release. They ran at a 50 MHz APB clock, where the worst was 2.84 us. Run at the lowest and highest APB clock that the driver took (the preset cases of commit dc0f489 against the RTL and driver of commit 2043931, `build/venv/bin/python bench/logic/run.py model --params tests/cases/model_tt.json` on a scratch copy), the worst lock time was 7.38 us at 8 MHz and 2.20 us at 255.97 MHz, against the specification's 4 us. The loop itself locked 0.45 us after `ctl_reset` was released.

## Cause

The bias wait was 16 APB cycles and the serial range compare after the 2 us window took 13 APB cycles, so at 8 MHz they lasted 2 us and 1.6 us. `LOCKED` waited for the range verdict, and the register block then judged the result from a status word that crossed back with a toggle handshake. The two register writes, the register block's reset synchroniser and the reference's presence check also count APB cycles.

## Fix

The bias wait is timed from `PCLK_FREQ` and lasts 320 ns at any APB clock, which is the 16 cycles of before at 50 MHz. The range limits are divided once for each value of `PCLK_FREQ`, so the verdict is given at the edge on which the window ends. The window starts on the edge where the reference appears, and the verdict goes straight to the sequencer, which ends done at the later of lock and verdict (see the note on the calibration judged on a stale status word).

The window itself still follows the writes, the bias wait and the presence check (1.08 us at 12 MHz), and the result takes four APB cycles to cross back after it. In a cocotb module outside the project that logs the bring-up at 600 MHz with the preset cases' writes (commit dc0f489), `LOCKED` rose at 4.00 us with `PCLK_FREQ` written for 8 MHz, 3.70 us for 10 MHz and 3.42 us for 12 MHz. The driver therefore takes APB clocks from 12 MHz up. With the fix (same command on `tests/cases/model_tt.json`, commit 83a2eb8) the worst of 16 presets is 3.50 us at 12 MHz and 2.52 us at 100 MHz, and the loop's own lock takes at most 0.45 us.
