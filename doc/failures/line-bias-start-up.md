# Bias core held in a false state by its start-up device

## Cause

In the first `dl_bias` the start-up device was a 0.42/1 um nfet that pulls the mirror gate down while the reference node is low. In a scratch operating-point run at the ss process and -40 C it pulled the mirror gate so far down that the follower in the core went into triode. The reference node stayed at 0.43 V, the sense inverter never flipped, and the tails drew 2.4 mA each instead of 0.7 mA.

## Fix

The start-up device was lengthened to 0.42/4 um so that the core overrides it, and the sense inverter uses a low-threshold nfet that flips well below the reference voltage at every corner. A scratch transient that ramps the supply and toggles `en` now starts the bias at tt, ss, ff, slow and cold, and fast and hot.
