# loop: correction per cycle spreads beyond 0.05 to 0.25 at the crossings

## Cause

The closed loop's correction per cycle ran from 0.0066 (ff, -40 C, 1.89 V, high RC, 600 MHz) to 0.544 (ss, -40 C, 1.71 V, high RC, 600 MHz) in `make crossings` at commit 4bdd9da, and was 0.028 at tt and 600 MHz (loop bench at commit 6da0969). An open-loop estimate, the pump's step per ps of error times the line's gain at the lock point, had put the slow and cold crossing at 0.069 to 0.104. Three separate things made up these extremes, and only the third is a spread of the gain itself.

The open-loop estimate took half the pump's gain. The pump bench at ss, -40 C, 1.71 V gives 0.208 mV a cycle per ps at 800 MHz (`signoff sim` of a scratch configuration with the crossing corners, circuits of commit ad3f775), not 0.098. On the whole `vctl` node of 4.03 pF and with the line's 1.01 ps/mV at the lock point, that is a settled correction of 0.19, inside the planned range.

The pump's charge reaches the line mostly a cycle late and carries into the cycles after (the note on the pump's late charge), so the loop is of second order. At ss, -40 C, 1.71 V its poles are complex, 0.76 ± 0.19j at 800 MHz and 0.66 ± 0.22j at 600 MHz (fits to the crossing runs' settling), and with the error still 1.5 ps short of its settled value `vctl` rose by 2.55 mV, then by 1.45 and 0.60 mV in the two cycles after the error had passed it. The bench fits a first-order correction to pairs of successive errors, leaving out pairs above half the largest step over the correction. With a largest step of 11.6 ps that kept only the cycles within 12.3 ps of the end, where the error turns around, and the fit read 0.467 (82.9 MHz). The -3 dB point of the fitted second-order response is about 44 MHz.

At tt and 600 MHz and at ff, -40 C, 1.89 V, high RC and 600 MHz the loop starts above half a period, and the first cycle's error is wrong: 62.2 ps against 147.6 ps in the next cycle at tt, and 79.7 against 154.9 ps at the crossing. The line has not settled from its operating point by then: at tt its first edges cross it in 1212 ps (falling) and 895 ps (rising) before the delay settles near 981 ps, and the bench leaves out only the edges of the first period. That first pair sets the fit's largest step to 85 and 75 ps, so no slewing cycle is left out, and the fit reads the slew of 6.3 and 1.5 ps a cycle as a linear settling. Over the cycles within 40 ps of the end, a first-order fit gives 0.101 at tt and 0.034 at the crossing.

What remains is a real spread of the settled correction, from 0.030 to 0.189 over the sign-off corners and the crossings at 600 and 800 MHz (a scratch step test of sampler and pump at each loop's lock point, with the line's gain and the `vctl` capacitance from the same corner's loop run). The low end came from the pump's input pairs, which the sampling point held off balance (the note on the pump's pair balance). Its gain at ff, -40 C, 1.89 V, high RC was a third of that at tt. The high end is the line: over the lock points of the chosen bands its gain runs from 0.43 ps/mV (ff, 125 C, 1.71 V, low RC, 800 MHz) to 1.47 ps/mV (ss, -40 C, 1.71 V, high RC, 600 MHz). It is highest where the PMOS threshold is high and at the top of the window, as the line's gain follows 1 / (Vov + 1 / (beta R)) of its PMOS loads.

Within one corner and frequency, a slower band locks lower in the window, where the PMOS load dominates, and has the lower gain: at tt and 800 MHz from 0.78 ps/mV in band 1 to 0.38 ps/mV in band 6. The pump's band scaling, which takes gain away from the slower bands, therefore widens the spread over the bands of one corner by about 1.4 to 1. Over the corners it narrows it, because the fast and cold corner, where the line's gain is high, locks in band 7. With the paired pump of the note on the pump's pair balance, a flat band scaling would widen the spread over the chosen lock points from 4.0 to 5.6 to 1, and a scaling that follows the band capacitance to 8.8 to 1, so it was left as it is.

## Fix

The pump's pairs now compare like sides of the held paths and have more degeneration (the note on the pump's pair balance, which gives every closed loop before and after). The settled correction spans 0.052 to 0.200 over the same lock points, 3.8 to 1. In the closed loops the bench's correction per cycle runs from 0.064 to 0.249 at tt, ss and ff, and from 0.048 to 0.314 at the crossings. Two of these figures still read the first cycle's wrong error: 0.057 at tt and 600 MHz and 0.038 at ff, -40 C, 1.89 V, high RC and 600 MHz, where the cycles within 40 ps of lock give 0.132 and 0.088. The highest bandwidth is 36.4 MHz (ss, -40 C, 1.71 V, high RC, 600 MHz), and no loop overshoots.

The pump's late charge is not fixed (the note on the pump's late charge), and a pump gain that follows the line's gain is not built. With the late charge the bench reads up to 1.6 times the settled correction at the top of the range (0.314 against 0.191), so the settled correction has to stay within about 0.05 to 0.16, a spread of 3.2 to 1, against 3.8 to 1 now. A pump that follows a replica of the load's conductance would take out the window position and the band but not the PMOS beta, which alone moves the line's gain by about 2 to 1 from -40 C to 125 C. With the present pump, the resized stage has to hold the line's gain at the chosen lock points within about 2.9 to 1, against 3.4 to 1 now (0.43 to 1.47 ps/mV). The high end is the cold corners near the top of the window (1.47 ps/mV at ss, -40 C, 1.71 V, high RC, 600 MHz in band 3 and 1.25 ps/mV at ff and 600 MHz in band 7), which would have to come down to about 1.25 ps/mV.
