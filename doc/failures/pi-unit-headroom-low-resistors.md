# pi: unit sources out of saturation at ss with low resistors

## Cause

At the crossing `ss_rc_low` (ss, 1.71 V, low resistors and capacitors) the headroom bench put the interpolator's unit sources at -7.6 mV of margin at 125 C with `vctl` at `vlo` and -3.7 mV with `vctl` at `vhi`, against 104.0 mV at ss with high resistors (`signoff sim build/crossings.toml headroom --corner ss_rc_low` and `signoff sim signoff/aarphi.toml headroom --corner ss`, commits 31961ce and a65dcc6, schematic). The bias core's resistor `xra` is low there, so the core current and the tail reference rise, and `vbn` is 1.023 V instead of 0.945 V. Each unit then needs a Vdsat of 0.364 V instead of 0.315 V, while the larger current through the mixer pairs lowers the unit's drain from 0.422 V to 0.360 V. The mixer's own tails keep 61.0 mV there.

## Fix

The unit's gate is `vbn`, which the line's tails share, so the unit's own size cannot lower its Vdsat at the same current. An operating point of single `nfet_01v8` devices in a scratch deck at `ss_rc_low`, 125 C, with the gate at 1.023 V and the drain at 0.36 V, gave 112.6 uA and a Vdsat of 364.9 mV for the 4/0.5 um unit, 141.8 uA and 421.3 mV for 8/1 um, and 156.7 uA and 448.8 mV for 16/2 um. A longer device has a lower threshold in this kit, so it needs more Vdsat, not less. A shorter one needs less (294.5 mV at 4/0.25 um), but it carries the unit's current only with about a third of the gate area, which would lose the units' matching.

The repair therefore raises the unit's drain instead. The 32 mixer pairs are now `nfet_01v8_lvt` at the same 1/0.15 um, so their source, which is the steering switch's drain, sits one lower threshold below the mux level, while the pairs keep their current and overdrive. The units' smallest margin at `ss_rc_low` is now 80.1 mV, at 125 C with `vctl` at `vlo`, where the unit's drain is at 0.444 V instead of 0.360 V. An operating point of one mixer device of each kind in a scratch deck, at 56 uA with the gate at 1.5 V at `ss_rc_low` and 125 C, put the low-threshold device's source 108 mV higher, which agrees with the 84 mV rise of the unit's drain after the steering switch.

| Device | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| `xunit0` to `xunit7` before (mV) | 153.0 | 104.0 | 188.6 | 104.0 | 188.6 | 303.6 | -7.6 |
| `xunit0` to `xunit7` after (mV) | 263.0 | 196.2 | 320.9 | 196.2 | 320.9 | 426.5 | 80.1 |
| `xtail0` to `xtail4` before (mV) | 240.1 | 133.2 | 321.3 | 133.2 | 321.3 | 419.2 | 60.6 |
| `xtail0` to `xtail4` after (mV) | 240.1 | 133.2 | 321.3 | 133.2 | 321.3 | 419.2 | 60.6 |

These margins come from the headroom bench on the schematic (`signoff sim signoff/aarphi.toml headroom --corner C` at tt, ss and ff, and `signoff sim build/crossings.toml headroom --corner C` at the crossings, with `SIM_WORKERS=1`), before at commit b164e2a and after at commit f90084d. The eight units give the same figure at every corner.

The interpolator bench (`signoff sim signoff/aarphi.toml pi --corner C`, schematic) gave these rows, before at commit e03de46, whose interpolator is that of commit b164e2a, and after on the netlist of commit f90084d, run from the working tree just before that commit (the run folders' copies of the netlist are identical to that commit's).

| Figure | tt | ss | ff |
|---|---|---|---|
| `pi_monotonic` before, after | 1, 1 | 1, 1 | 1, 1 |
| `pi_inl` before, after (ps) | 3.48, 3.97 | 2.55, 3.16 | 5.00, 5.27 |
| DNL before, after (ps) | 2.21, 2.72 | 1.59, 2.02 | 3.76, 3.91 |

The INL rose by 0.27 to 0.61 ps and stays far inside the 19.5 ps row. The mixer pairs are not in the headroom bench's table, and their margin over the mux swing was not read.
