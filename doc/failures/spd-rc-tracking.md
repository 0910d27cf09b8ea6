# spd: detector sign lost when resistors and transistors part

The delay paths first used resistor loads and MIM trim capacitors. That delay follows the resistor and capacitor corners, while the converter delay that it must match follows the transistors. At the three signoff corners the two move together, and the sampler bench kept the remaining clock delay between -21 ps and +28 ps. The crossing runs of the same bench showed the weakness: slow transistors with low resistors and capacitors (`signoff sim build/cfg/detect.toml sampler --corner ss_fast_rc`) gave +80 ps at 800 MHz and a wrong sign inside 0.4 T (sign_ok = 0), and fast transistors with high resistors and capacitors (`--corner ff_slow_rc`) gave -63.5 ps at 600 MHz.

Each load is now a triode p device in parallel with a resistor, each carrying about half the current, and the trim capacitors are n gate capacitors. The sampler bench now gives a remaining clock delay between -38.9 ps (ss, 600 MHz) and +39.2 ps (ss_fast_rc, 800 MHz) over tt, ss, ff and both crossings, and sign_ok = 1 in all five runs.
