# Mixed phase followed the stronger input

## Cause

With the tail-weighted mixer, the interpolator bench at ff gave `inl_ps = 9.38` and `dnl_ps = 8.0`. The error repeated in every group of eight codes as an S of about 9 ps either way, with the phase staying close to whichever input carried more weight. At ss the same design gave `dnl_ps = 9.44`, with steps of 28.9 ps at each group boundary.

Two things caused it. The mux outputs rose in about 160 ps (20 to 80 %) at ff, which is no more than the 156 ps between adjacent phases, so the two inputs of the mixer were seldom both in transition. In addition, a pair whose tail current sets its weight has a linear range that narrows as its current falls, so the weaker input switched harder than the stronger one. Eight unit slices alone gave `inl_ps = 10.25` at ff, which showed that the edge rate was the larger cause.

## Fix

A 5 by 5 um MIM capacitor (about 53 fF) on each mux output slows its edges to about 260 ps (20 to 80 %) at ff. The mixer is built from eight slices that each steer one unit to their own even or odd pair, so every conducting pair runs at the same current. In a one-segment scratch run at ff (codes 0 to 8, line trimmed as in the bench), the peak-to-peak error at `tx_clk` fell from 18.3 ps to 6.8 ps. What remains is a lag of a few ps in the middle of each group, which comes from the exponential shape of the edges and does not depend on the weights. With the final interpolator the bench gave `inl_ps = 3.51` at tt, 2.55 at ss and 4.83 at ff.
