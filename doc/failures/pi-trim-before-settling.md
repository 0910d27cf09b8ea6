# Line trimmed before it had settled

## Cause

The first trim with the real line measured tap 0 to tap 4 on the third rising edge of a four-cycle trial that starts from the operating point. At tt it set band 0 to 625 ps, but the code sweep that followed found tap 4 at 632.3 ps after tap 0. The interpolator bench printed `line_error_ps = 7.28` and `tap_shift_ps = 5.24`, and most of the shift was in the first code windows. The line of that time took about ten cycles to settle after the operating point, because of the floating band capacitor plates described in the note "Floating band capacitor plates skewed the phases".

## Fix

The trim trials and the warm-up before the code sweep were made as long as the line needs to settle. With trials and warm-up of 16 cycles the same bench at tt gave `line_error_ps = 1.05` and `tap_shift_ps = 1.16`. Once the line tied its idle plates, tap 4 settled within 0.1 ps in seven cycles (ss run of the interpolator bench), and trials and warm-up were cut to 8 cycles to save run time.
