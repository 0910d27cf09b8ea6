# Delay measured away from the lock frequency

## Cause

An early sweep set the input frequency from the delay of the previous pass only, so a point could run 15 to 20 % away from 1/(2D). The stage delay depends on the input frequency through the settled swing, most at vhi. At ss, band 0 at vhi measured 744 ps at 766 MHz but 806 ps at 676 MHz, so the band appeared to tune by only 1.42 to 1 when it tunes by about 1.55 to 1.

## Fix

The line bench now converges on the lock frequency in three passes, the last a secant step on 2 f D - 1 = 0, and it fails when a reported point is more than 3 % away from its lock frequency.

The first slow and cold crossing run (ss, 1.71 V, -40 C) stopped on that check, because the vhi point of band 1 started from 1.6 times its vlo delay while the band there tunes by 2.4 to 1, and three passes left it 3.2 % away. The vhi guess now scales the previous band's vhi delay by the step between the vlo delays, and a fourth secant pass runs when the third is still more than 0.5 % away. The rerun of that crossing converged on every point.
