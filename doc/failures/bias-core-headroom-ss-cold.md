# dl_bias: the core runs out of headroom at ss and -40 C

## Cause

At ss, 1.71 V and -40 C the core's PMOS mirror diode `xp1` needs 1.03 V of source-gate voltage at its 10 uA, and `xm1`'s gate-source voltage takes 0.66 V, which leaves 22 mV across the follower `xm2` and 0.12 V across `xp2`. Both leave saturation, and the core reference `core_ref` settles at 0.661 V, below its 0.669 V at 27 C, where it should be about 30 mV higher than at 27 C as it is at tt and ff. An operating point of `dl_bias` alone in a scratch deck gave these figures, with the window's low edge 1.301 V below VDD at -40 C against 1.322 V at 27 C. The tail reference `vbn` is 0.979 V there.

The squeeze held the window at ss nearly flat over temperature, which is why the drift cases passed at ss while they failed at tt and ff (see the note on the band search and temperature drift).

## Fix

Not made, because the core also sets every tail current. In the same scratch deck, two units for `xp1`, `xp2` and `xp3` and 60 for `xp4`, which keeps every mirror ratio, bring `core_ref` to 0.700 V at ss and -40 C and `vbn` to 0.996 V, and move `vbn` at tt and 27 C from 0.956 V to 0.963 V. That changes the tails at every corner, so it waits for the stage and bias rework, where the line's rows are run again.
