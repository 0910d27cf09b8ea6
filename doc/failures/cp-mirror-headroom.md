# cp: source and sink mirrors leave saturation at the current peaks

## Cause

The source and mirror cascodes hold about 0.4 V across the p mirrors and the sink cascodes about 0.15 V across the n mirrors. Both biases were set at the keep-alive current, where a scratch DC sweep of the cases below gives every mirror at least 135 mV of Vds - Vdsat. In the pumping time each p mirror unit carries about 27 uA, and its saturation voltage at ff, 125 C rises above what the cascode leaves it. The band units fare worst, because their switches take part of the same drop.

A scratch transient of the pump alone (band 0, held inputs balanced at `vdd - 0.25`, an 800 MHz clock shaped by an inverter, `vctl` held at `vlo` and at `vhi` of `dl_bias`, 1.71 V, tt, ss and ff at -40 and 125 C, circuits of commit 6004210) gave these smallest margins over a cycle:

| Device | Smallest Vds - Vdsat (mV) | Where |
|---|---|---|
| `xsource`, `xmirror` | -54, -47 | ff, 125 C, `vctl` at `vhi` |
| `xsource2`, `xmirror2` | -82, -76 | same |
| `xsource1`, `xmirror1` | -117, -111 | same |
| `xsource0`, `xmirror0` | -146, -139 | same |
| `xsink`, `xsinkd` | -21, -17 | ss, 125 C, `vctl` at `vlo` |
| cascodes `xsourcec`, `xsinkc`, `xmirrorc`, `xsinkdc` | 89 or more | |

The same transient on commit 4736faa, with the repaired clamp buffer, gives every mirror within 3 mV of these and every cascode 3 to 8 mV more. With the pumping state held in DC the p mirrors read -218 to -322 mV and the n mirrors -70 mV, so the transient figures depend on how far the mirror nodes get within the pumping time.

## Not fixed

The clamp buffer's repair left these devices alone. Taking the p mirrors into saturation at ff, 125 C needs about 0.2 V more across them, which moves the source's compliance edge at ss from 1.15 V to about 0.95 V, against the 0.91 V that the row asks. The sink needs about 70 mV more, and its low compliance edge at ss already sits on the row's 0.31 V. The other route is wider mirrors, sink devices and band switches, which changes the pump's gain, balance and late-charge shares that the loop and the model are fitted to. Both wait for a pump revision that can rerun the loop. The gaps stand in `signoff/pending` under `pump-mirror-headroom`.
