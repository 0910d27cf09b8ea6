# vctl_mon: the high-edge source leaves saturation at vhi

## Cause

The headroom bench put the window monitor's high-edge tail source `xpthi` below the 50 mV rule at every corner, each time with `vctl` at `vhi`: -15.9 mV at tt, -60.7 mV at ss and -3.0 mV at ff (`signoff sim signoff/aarphi.toml headroom --corner C`, commit a65dcc6, schematic). With both preamplifier gates at `vhi` the common source `pthi` sits one low-threshold source-gate voltage above `vhi`. At -40 C that voltage rises, and so does the overdrive that the resistor-set diode `xbiasp` passes to its copies. At ss, 1.71 V and -40 C `pthi` is at 1.564 V, which leaves 0.145 V of source-drain voltage against a Vdsat of 0.205 V. At tt and 27 C the margin is already close to zero (0.296 V against 0.297 V).

## Fix

The monitor now runs its sources and pairs in weak inversion. The bias diode `xbiasp` and its copies `xptlo` and `xpthi` are 24/1 um instead of 4/1 um, the preamplifier pairs are six times wider (31.2 and 24 um at L = 0.5 um, the same 30% ratio), the diode loads are 4/1 um, and `xbiasr` is 160 um long, which lowers the bias current from about 12 uA to about 8 uA at tt. The pairs' source-gate voltage then stays near the threshold, and the sources need a Vdsat of about 0.1 V. The smallest margin of `xpthi` is now 102.0 mV, at `ss_rc_low` with 1.71 V, -40 C and `vctl` at `vhi`, where it was -121.3 mV.

| Device | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| `xptlo` before (mV) | 234.6 | 219.1 | 208.3 | 219.1 | 208.3 | 252.1 | 122.9 |
| `xptlo` after (mV) | 545.2 | 465.5 | 584.7 | 465.5 | 584.7 | 577.2 | 391.0 |
| `xpthi` before (mV) | -15.9 | -60.7 | -3.0 | -60.7 | 1.9 | 17.7 | -121.3 |
| `xpthi` after (mV) | 227.0 | 157.0 | 270.0 | 157.0 | 270.0 | 272.7 | 102.0 |

These margins come from the headroom bench on the schematic (`signoff sim signoff/aarphi.toml headroom --corner C` at tt, ss and ff, and `signoff sim build/crossings.toml headroom --corner C` at the crossings, with `SIM_WORKERS=1`), before at commit b164e2a and after at commit f90084d. A scratch operating-point deck of the monitor on `dl_bias` gave the same margins within 1.5 mV, and put the preamplifier pairs at 97 mV or more and the diode loads at 206 mV or more at their own edge at every corner and crossing. Before the change the low-edge pair had fallen 58 mV into triode at ff and 125 C with `vctl` at `vlo`.

The pump bench (`signoff sim signoff/aarphi.toml pump --corner C`, schematic) gave these monitor figures, before at commit b164e2a and after at commit f90084d.

| Figure | tt | ss | ff |
|---|---|---|---|
| `monitor_low_edge` before, after (mV) | 17.5, 12.4 | 22.5, 12.3 | 12.5, 12.4 |
| `monitor_high_edge` before, after (mV) | 12.5, 12.6 | 17.5, 12.6 | 12.5, 12.6 |
| monitor supply current before, after (uA) | 44.92, 32.64 | 39.66, 29.73 | 53.21, 37.54 |

Both thresholds now sit about 12 mV inside the window at every corner, and the monitor takes 12.28 uA less at tt, about what the three static branches lose. The thresholds were read only at each corner's own temperature, as the pump bench reads them.
