# Model bandwidth over 40 MHz at tt with late charge and the cold pump

## Cause

Once the model let the line see the pump's charge in its late-charge shares and used each temperature's own pump, its highest bandwidth rose from 28.3 to 54.4 MHz at tt, against the row `loop_bandwidth` of at most 40 MHz (`make model CORNER=tt`, commit 45660f6, the model fitted to the schematic; 28.3 MHz came from the block runs of commit 6b0dc61 with that commit's fit and cases). ss gave 30.7 MHz and ff 39.0 MHz (commit 44d818b).

The highest point at tt is band 1 at 780 MHz, searched at 125 C and locked at -40 C near the top of the window (`vctl` 0.849 V). Two things raise it:

- The pump's small-signal gain at 800 MHz is 0.242 mV a cycle per ps at -40 C, against 0.191 at 27 C and 0.123 at 125 C, while the loop capacitance barely moves (3.630 to 3.647 pF). The loop gain at that point is 0.242, where the 27 C pump gave 0.192.
- Most of each cycle's charge reaches the line one or two compared edges late (shares 0.114, 0.590, 0.217, 0.059, 0.016 and 0.004 at that point). Read first order, a gain of 0.242 gives 34.6 MHz at 780 MHz, and with these shares 54.4 MHz.

The same gain and shares taken by hand from the parameter file (slope of the line table, slope of the pump table, band scale and capacitance at -40 C) gave 0.241 and 54.2 MHz.

## Fix

Not fixed. With the shares of that point a gain of 0.198 or less keeps the response under 40 MHz at 780 MHz, so the loop gain there must fall by about a fifth: a pump whose gain rises less toward -40 C, a lower line gain at the top of the window, or a larger loop capacitance. No circuit changed in this work, and the row stands in `signoff/pending`.
