# cp: compliance at the slow corner starts 40 mV above the bench's edge

## Cause

The pump bench asks the source and the sink to stay within 10% of their mid-window currents from `vctl` = VDD - 1.4 V to VDD - 0.8 V, 0.1 V beyond each edge of the planned control window. At ss (1.71 V, 125 C) it gave a window from 0.35 V to 1.07 V, against the 0.31 V that the row asks (`signoff sim signoff/aarphi.toml pump --corner ss`, commit 20f3547). The sink sets the low edge. Its current falls from 43.2 uA at mid-window to 38.6 uA at 0.31 V, 10.6% down, and it also rises by about 0.4 uA for every 40 mV of `vctl` across the window, so the limit comes from the cascode's output resistance more than from headroom. The window's own low edge `vlo` is 0.439 V at ss, inside the pump's compliance.

## Fix

Scratch sweeps of the bench's compliance deck at ss tried the sink mirror at 12/0.3 um and at 24/0.3 um in place of 24/0.6 um, and the cascode bias at 0.10 V and 0.05 V across the sink mirrors in place of 0.15 V. None moved the low edge below 0.35 V. Lengthening the keep-alive sinks, which took their current from 12.5 uA to 7.0 uA at tt for the detector offset, also lowered the standing current in the sink's cascode, and the pump bench then gave a window from 0.31 V to 1.15 V at ss, which meets the row (`signoff sim signoff/aarphi.toml pump --corner ss`, commit 6da0969). The low edge has no margin left, and a longer or regulated sink cascode is the repair if it moves again.

## After the clamp buffer's repair

The clamp buffer's cascode gates used to sit on `vcn` and `vcp`. With its own cascode biases and nothing in their place, the pump bench at ss gave a window from 0.31 V to 1.15 V, against 0.27 V to 1.15 V before (`signoff sim signoff/aarphi.toml pump --corner tt,ss,ff -j 1`, commits 6004210 and 61a9f80). The sink current at 0.27 V went from 90.4% to 89.7% of its mid-window value, so the edge moved by one 40 mV step of the sweep while the current moved by less than 1%.

An 8/0.6 um gate on `vcn` and an 8/0.7 um gate on `vcp` now keep that capacitance. A scratch copy of the bench's compliance deck at ss then gave 90.9% at 0.27 V, and the pump bench gives windows from 0.20 V to 1.28 V at tt, 0.27 V to 1.15 V at ss and 0.29 V to 1.37 V at ff, as before, with the window monitor's margins unchanged (same command, commit 4736faa). With these gates the pump's gain at tt moved by 0.2% and its imbalance by 0.04 uA (`signoff sim signoff/aarphi.toml pump_response --corner tt` on the circuits of commits 4736faa and a2213ab). A longer or regulated sink cascode is still the repair if this edge moves again.
