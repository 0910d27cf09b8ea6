# Phase error quantised by meas

The behavioural loop deck first took the phase error as the difference of two absolute crossing times from `meas ... when`. ngspice stores a meas result with seven significant digits, so after 100 ns each time was rounded to 0.1 ps. Together with a limit cycle of about ±0.4 ps at the default reltol, the settled error moved by 0.5 ps over the last ten cycles, and the deck's own settling check stopped the run of `bench/loop_behav.spice` (tt, 800 MHz) with "the error still moves in the last ten cycles".

The deck now measures each delay from trigger to target, which keeps full precision on a 625 ps value, and runs with reltol=1e-4, which removes the limit cycle (the last ten errors then agree to 0.01 ps). The Tcl benches are not affected, because `lib/measure.tcl` finds crossings in the wrdata samples at full precision.
