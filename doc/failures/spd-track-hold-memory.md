# spd: held values carried over several cycles at ss, -40 C, 1.71 V

## Cause

The track-and-hold switches were a 1 um p device with a 0.5 um n helper, fed by a second delay stage with a 0.9 V swing. At ss, -40 C and 1.71 V that stage swung by about 1.15 V, from 1.71 V down to 0.56 V, and the held nodes crossed a band from about 0.85 V to 1.15 V where neither half conducts. A DC run of the switch at that corner gave 200 kohm for the 1 um p device at 1.0 V and 13 Mohm for the n device at the same level. The held nodes therefore never reached the input's low level in one track phase, and each held value started from the one before.

A scratch open-loop step test (sampler, pump and loop capacitor behind real tap buffers, tap 4 moved from -60 ps to +5 ps of error between two cycles at 800 MHz, `signoff sim` of a scratch configuration at ss, 1.71 V, -40 C, commit 3541160) showed the held difference at 215.8, 92.7, 20.8, -10.9, -21.3 and -24.2 mV in the six cycles after the step, against -25.2 mV settled. The pump's per-cycle step was still 10 % away from its settled value nine cycles after the step. That is a pole at about 0.55 a cycle in the detector, which made the closed loop ring at that corner.

## Fix

The second delay stage now swings about 0.45 V (9 um resistor, 2 um triode device), so the held nodes stay within 0.5 V of `vdd`, where a p switch has at least 1.2 V of gate drive. The switches are 4 um p devices alone, and the transconductor's input devices were cut from 6 um to 4 um so that they load the held nodes less. The same step test on the new sampler with the gated pump reached 98 % of the new held value in the first cycle after the step and 99.8 % in the second at ss, -40 C, 1.71 V. The lower swing also lowered the sampler's gain from about 5.9 to about 1.6 mV/ps at tt, which the pump's gain makes up.
