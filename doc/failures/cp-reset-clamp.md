# cp: reset clamp settled 38 mV away from vlo

The first full run of the pump bench at tt (`signoff sim build/cfg/detect.toml pump --corner tt`) failed because the clamp never brought `vctl` within 5 mV of `vlo`. After 300 ns it was still 38 mV high. The clamp drives `vctl` through the unity-gain buffer, because `vlo` comes from a resistor divider of more than 100 kohm in `dl_bias` that the 3 pF loop capacitor would pull far off. The first buffer was a five-transistor amplifier whose loop gain was too low, so its offset reached 40 mV at 0.5 V, and its 17 uA tail slewed the capacitor slowly.

The buffer was replaced by a folded cascode with a 34 uA tail and 25 uA fold currents. In a scratch DC sweep at tt its offset stayed below 9 mV from 0.3 V to 1.1 V. The pump bench now gives 243 ns to come within 10 mV of `vlo` and 5.5 mV left after 500 ns at tt, and 377 ns and 7.9 mV at ss.
