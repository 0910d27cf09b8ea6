# cp: saturated downward step short of 5 mV at ss and 600 MHz

The pump bench at ss (`signoff sim build/cfg/detect.toml pump --corner ss`) gives a downward step of only 2.75 mV a cycle at 600 MHz with the line a quarter period slow, against 6.39 mV at 800 MHz and 32 mV for the upward step at 600 MHz. This is not fixed.

At ss and 600 MHz the sampling edge comes about 40 ps before the reference crossing, so the reference pair of the transconductor holds about -0.24 V and is partly steered. That steering adds to the upward current and subtracts from the downward one. The downward current also comes through the second mirror, which is the slower path, and the output node starts each pumping window about 50 mV above `vctl`. In scratch copies of the bench case, keep-alive currents into the diode loads and twice the buffer fold current left the step unchanged.

The loop climbs from `vlo` to lock, which is the upward direction, so the short downward step only slows the recovery from an overshoot. With the line gain of about 760 ps/V from the line quick run, 2.75 mV moves the line by about 2 ps a cycle. Moving the delay trim so that the ss edge sits nearer the crossing, or a larger tail current in the transconductor, are the next things to try.

The steering came from pairing each path's own two sides in the transconductor, so that the sampling point held both pairs off balance in lock. With the pairs comparing like sides (the note on the pump's pair balance), the pump bench at ss gives a saturated downward step of 10.03 mV a cycle at 600 MHz and 7.31 mV at 800 MHz, against 4.47 and 3.44 mV for the same bench on the circuits of commit ad3f775 (`signoff sim signoff/aarphi.toml pump --corner ss` at commit 472b35c, and a scratch configuration for the earlier circuits).
