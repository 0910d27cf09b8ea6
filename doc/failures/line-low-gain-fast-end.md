# Swing collapsed at the fast end of the window

## Cause

The first `dl_stage` had a 12/0.25 um switch pair. At lock every stage contributes 45 degrees, so a single-pole stage passes its DC gain divided by the square root of 2. A scratch AC run of two stages at tt gave a DC gain of only 1.08 at vsg = 1.3 V, which is below 1.41, so the amplitude decayed along the line. In a scratch transient of the five-stage line the tap 2 swing fell to about 150 mV at the fast end of band 0.

## Fix

The switch pair was widened to 48/0.15 um, which runs it near weak inversion at 0.35 mA a side and lifts the gain at vlo to about 1.9. The load was rebalanced at the same time (2.1 kohm with a 12/0.35 um pfet) to keep the delay tuning above 1.5 to 1 at ss. The swing at the fast end of the window is still below the 300 mV of the level table (about 230 mV on tap 4 at tt and 225 mV at ff in the line bench), which is listed as open.
