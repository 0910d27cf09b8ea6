# Logic: no range verdict with a slow APB clock

The logic bench case `lowest_pclk` asks the driver for the lowest APB clock that `dll_enable` takes and calibrates at 600 and 800 MHz with the APB clock 1% fast and 1% slow. Run against the RTL and driver of commit 6b0dc61 (`signoff sim signoff/aarphi.toml logic` on a scratch copy with the bench of commit 321f4ea and the old `rtl/` and `sw/`), the driver took 0.97 MHz (`PCLK_FREQ` 16), and the first calibration at 600 MHz ended in a driver time-out with reason 0 and `CAL_BUSY` still set. Case `short_window`, which writes `PCLK_FREQ` 16 directly with a 1 MHz APB clock at 700 MHz, still read `CAL_BUSY` after 62 us.

## Cause

The frequency window is `PCLK_FREQ` / 8 APB cycles long, 2 cycles at 16, while the serial range compare needs 13 APB cycles after the window ends. Each window's end started the compare again, so with a window under 13 cycles (an APB clock under 6.5 MHz) it never finished and no verdict came. The driver also accepted clocks down to 0.97 MHz, where the rounding of `PCLK_FREQ` to a sixteenth of a MHz is up to 3.1%, which is more than the whole 3% range guard.

## Fix

A compare now starts only once the last one has ended, so a window that ends during a compare is skipped and every value of `PCLK_FREQ` gets a verdict. The driver refuses an APB clock under 8 MHz with `DLL_ERR_ARG` and writes nothing. At 8 MHz the window is 16 APB cycles, and the guard covers an APB clock 1% off, the field's rounding and the count's quantization of 2 cycles at every accepted clock. With the fix (`make bringup`, commit 321f4ea) `lowest_pclk` found 8 MHz, locked at 600 and 800 MHz with the APB clock 1% either way and failed 550 and 850 MHz with `BELOW_RANGE` and `ABOVE_RANGE`, and `short_window` ended locked 42 us after `CAL_START` with a count of 175.
