# spd: hold capacitors overshoot the sampling point at the slow corner

## Cause

The sampler was rebuilt for matching, and its hold capacitors grew from about 2 fF to 28 fF, so that the delay of the switch and capacitor puts the sampling edge on the data crossing and a swing difference between the two paths gives no held difference. At tt the remaining clock delay is 43.4 ps and at ff 18.9 ps, but at ss the held edge comes 49.6 ps late at 800 MHz and 68.7 ps late at 600 MHz, and the held difference at an error of 0.4 of a period at 600 MHz is +0.3 mV, the wrong sign (`signoff sim signoff/aarphi.toml sampler --corner ss`, commit 4bdd9da). The switch's resistance rises at ss and 125 C while the converter's delay does not rise as much, so the RC delay outgrows the clock path.

## Fix

Not fixed in this release. The closed loop locks at ss at 600 and 800 MHz from 10% of a period, inside the range where the sign is right. A hold capacitor between the old and new sizes, or a switch whose resistance tracks the converter, is the repair; either changes the detector's offset, which then has to be run again.
