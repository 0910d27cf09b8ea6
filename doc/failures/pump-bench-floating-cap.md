# pump bench: no figures after the capacitance reading was added

## Cause

The pump bench gained a reading of the loop capacitance: a 10 uA pulse of 10 ns into a lone `loop_cap` whose other plate is on the supply. The node between them had no DC path, so the operating point of the static deck failed with `singular matrix: check node captest`, and the bench stopped (`signoff sim signoff/aarphi.toml pump --corner tt`, commit cd04af1). Before that, a `destroy tran` between two analyses of the same deck left no plot for the next `meas`, which stopped the bench in CI's sign-off run of commit 5bd765d with `no such plot tran`.

## Fix

A 10 Gohm resistor across the test capacitor gives the node its DC level, and moves the reading by less than 0.001% over the 11 ns of the pulse. Every analysis of the deck is followed by `destroy all`.
