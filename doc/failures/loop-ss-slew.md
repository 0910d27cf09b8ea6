# loop: slow corner creeps from a 10% step and the bench gives up

## Cause

With the preset moved to start 10% of a period from lock (DR-20), CI's sign-off run of commit 5bd765d ran the closed loop at ss 800 MHz from -111.6 ps. The error fell by about 0.93 ps a cycle and was still -74.0 ps after 42 cycles, so the loop bench exited 1 and the static error, jitter, bandwidth, overshoot and model rows had no figure at ss. The pump then had the same gain in every band and a 3 pF loop capacitor, and the sampler's delay stages saturated within about 40 ps of error, so a large error only gave the saturated charge of the band 0 pump, a correction of about 0.008 of the error a cycle.

## Fix

The pump's mirrors follow the band (four units in band 0, two in band 7), the sampler was resized for matching with a higher gain (2.3 mV/ps), and the loop capacitor was set from the fitted model's highest correction. The loop runs of commit bafc64a give the settling at each corner in the README's results table.
