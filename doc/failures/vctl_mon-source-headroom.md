# vctl_mon: the high-edge source leaves saturation at vhi

## Cause

The headroom bench put the window monitor's high-edge tail source `xpthi` below the 50 mV rule at every corner, each time with `vctl` at `vhi`: -15.9 mV at tt, -60.7 mV at ss and -3.0 mV at ff (`signoff sim signoff/aarphi.toml headroom --corner C`, commit a65dcc6, schematic). With both preamplifier gates at `vhi` the common source `pthi` sits one low-threshold source-gate voltage above `vhi`. At -40 C that voltage rises, and so does the overdrive that the resistor-set diode `xbiasp` passes to its copies. At ss, 1.71 V and -40 C `pthi` is at 1.564 V, which leaves 0.145 V of source-drain voltage against a Vdsat of 0.205 V. At tt and 27 C the margin is already close to zero (0.296 V against 0.297 V).

## Fix

Not made, because no circuit changes in the headroom bench's work. A lower overdrive in `xbiasp` and its copies `xptlo` and `xpthi` (wider devices or a longer `xbiasr`) would raise the margin at the cost of the monitor's bias current. The pump bench's monitor margin rows must be run again after such a change.
