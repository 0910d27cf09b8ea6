# pi: unit sources out of saturation at ss with low resistors

## Cause

At the crossing `ss_rc_low` (ss, 1.71 V, low resistors and capacitors) the headroom bench put the interpolator's unit sources at -7.6 mV of margin at 125 C with `vctl` at `vlo` and -3.7 mV with `vctl` at `vhi`, against 104.0 mV at ss with high resistors (`signoff sim build/crossings.toml headroom --corner ss_rc_low` and `signoff sim signoff/aarphi.toml headroom --corner ss`, commits 31961ce and a65dcc6, schematic). The bias core's resistor `xra` is low there, so the core current and the tail reference rise, and `vbn` is 1.023 V instead of 0.945 V. Each unit then needs a Vdsat of 0.364 V instead of 0.315 V, while the larger current through the mixer pairs lowers the unit's drain from 0.422 V to 0.360 V. The mixer's own tails keep 61.0 mV there.

## Fix

Not made, because `vbn` follows the bias core, which is being reworked for its own headroom at ss and -40 C. The unit margin at `ss_rc_low` is to be read again on the reworked bias before the units or the weight switches are resized.
