# Bias core held in a false state by its start-up device

## Cause

In the first `dl_bias` the start-up device was a 0.42/1 um nfet that pulls the mirror gate down while the reference node is low. In a scratch operating-point run at the ss process and -40 C it pulled the mirror gate so far down that the follower in the core went into triode. The reference node stayed at 0.43 V, the sense inverter never flipped, and the tails drew 2.4 mA each instead of 0.7 mA.

## Fix

The start-up device was lengthened to 0.42/4 um so that the core overrides it, and the sense inverter uses a low-threshold nfet that flips well below the reference voltage at every corner. A scratch transient that ramps the supply and toggles `en` now starts the bias at tt, ss, ff, slow and cold, and fast and hot.

The mirror has since grown to four times its gate area (see the note on the core's headroom), and `xsu` to 1.68/4 um with it. A scratch transient of commit d0b0972 that ramps the supply from 0 to 1.71 V in 1 us with `en` high, one that starts from 0 V on every node under a full supply with `uic`, and one that toggles `en` all reach the operating point at tt, ss, ff, ss at -40 C, ff at 1.71 V and 125 C, and the two crossings with the other resistor corner.
