# loop: bandwidth of 47.7 MHz after the sampler was matched

## Cause

The sampler was rebuilt with larger pairs and resistor loads for matching, and its gain rose to about 2.3 mV/ps. With the band-following pump and the 1.05 pF loop capacitor that had been sized for the old sampler, the closed loop at tt 800 MHz settled with a correction of 0.310 a cycle, a bandwidth of 47.7 MHz against the specification's 40 MHz (`signoff sim signoff/aarphi.toml loop --corner tt`, commit cd04af1).

## Fix

The loop capacitor is 3.2 pF (six units of 0.52 pF). The fitted model then gives a highest bandwidth over the bands and 600 to 800 MHz of 22.7 MHz at tt, 13.4 MHz at ss and 23.7 MHz at ff (`signoff sim signoff/aarphi.toml model`, commit bafc64a), and the closed loop at tt 800 MHz settles with a correction of 0.137 (18.8 MHz).
