# cp: sink mirror out of headroom at 50 uA tails

## Cause

To raise the pump gain towards the centre of the planned correction range, the four gated tails were doubled from 25 uA to 50 uA. With the four-to-one mirrors the output then peaks at about 480 uA in the pumping time, and the sink path's diode and cascode no longer kept the mirror devices in saturation. The pump bench (`signoff sim` of a scratch configuration, pump bench, with the tails at 50 uA) gave a smaller gain, not a larger one, and a large offset at zero error: 0.053 mV a cycle per ps with 0.41 mV a cycle of offset (7.8 ps) at tt, 0.055 with 0.88 mV (16 ps) at ss, -40 C, 1.71 V, and 0.053 with 0.63 mV (12 ps) at ff, 125 C, 1.71 V, against 0.079 and 0.13 mV (1.6 ps) at tt with 25 uA tails.

## Fix

The tails were put back to 25 uA. A larger gain would need a wider sink diode and cascode for the current peaks.
