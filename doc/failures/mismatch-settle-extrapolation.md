# mismatch bench: extrapolating the cancellers' settling threw them off

The line stages' offset cancellers settle with a time constant of about 90 reference cycles, and the mismatch bench must start its trim and its measured run from their settled state. To save processor time, the first settling scheme ran 64 cycles from a balanced start, took each stage's cycle means of `hold`, `avgp` and `avgn` at cycles 32, 48 and 64, and started a second run of 32 cycles from their limits under a geometric approach (Aitken's extrapolation).

In sample 1 of `signoff sim signoff/aarphi.toml mismatch --samples 2 -j 2` at tt (commit 7b59073 with that scheme), the hold nodes of stage 1 and stage 3 were sent 180 and 130 mV beyond their last means, while the averaging nodes, whose means did not move monotonically, kept their last values. The second run started with the averaging nodes up to 21 mV apart, the extrapolation then sent three hold nodes below 0.9 V, and the sample ended with a worst spacing of 27.24 ps and a hold node 564 mV from its start by the measured cycles. The hold nodes follow the stage's own loop and the settling of the stage before it, so their approach is not one exponential, and three means 16 cycles apart did not hold its rate.

The bench now runs one settling run of 320 cycles at 50 points a cycle and carries the last cycle's means on, with no extrapolation. Each node logs its means 64 and 128 cycles before the end, so the log shows how far it still moved. In the same two samples the hold nodes moved by at most 10 mV over the last 64 cycles, and the worst spacings were 3.02 and 2.61 ps (the bench as committed in 5d1921e, but run with a coarse trim tolerance of 2 ps).

## Restart from the cycle means

That bench started the trim and the measured run from each node's mean over the last settling cycle. In the first samples of the 16 at tt (commit 5d1921e) every stage's hold node then stepped by the last measured cycle, by about 1 mV at stage 0 and growing along the line to 16 mV at stage 4 and 17 mV at the dummy stage, the same in every sample. The averaging nodes carry a ripple of a few millivolts at the reference frequency, whose phase at the start of a run differs from stage to stage, and a start at the mean puts that ripple's value into the integrator for the averaging time constant.

The bench now carries the values at the end of the last settling cycle, where every run starts in the reference's cycle, and carries the middle averaging nodes too. Over the 16 samples (commit f05c764) the steps fell to at most 1.9 mV at stages 0 to 2 and 5.5 mV at stage 3. Stage 4 still steps by 9.8 to 14.0 mV and the dummy stage by 15.2 to 23.4 mV, because a run from a static operating point cannot start their outputs in step: their first edges come after half a period. At the small-signal scale of a scratch run of three stages, where a step of 60 mV on hold moved a duty cycle by 3.5 ps, that is at most about 0.8 ps on tap 4 by the last measured cycle. At ff (4 samples, same commit) stage 4 steps by up to 27 mV, about 1.6 ps at that scale. No fix is in place for these two stages.

The canceller, and with it this part of the mismatch bench, was taken out of the line again at commit ae52518 (failure note on the canceller's start in the closed loop).
