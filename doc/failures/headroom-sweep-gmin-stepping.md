# headroom bench: every point of the window sweep needed gmin stepping

## Cause

The headroom bench as first written swept `vctl` in 21 points a condition and took 39 to 62 CPU seconds at tt and 126 s at ff (`signoff sim signoff/aarphi.toml headroom --corner C`, a version that was not committed). The same deck ran in under 10 s by hand. The run folder's `.spiceinit`, which sign-off points ngspice at, selects the HSPICE-compatible mode, and in that mode ngspice printed `Starting dynamic gmin stepping` at every point of each `.dc` sweep, about 0.8 s a point. Neither a plain voltage source in place of the B-source on `vctl` nor removing any one block stopped it, and a larger Newton limit (`itl2=200`) made each point slower (scratch copies of the deck with sign-off's `.spiceinit`).

## Fix

The sweep steps by a tenth of the window, 11 points a condition. Taking every second point of the 21-point runs changed no device's smallest margin by more than 0.001 mV at tt, ss or ff. The bench now takes 28, 33 and 60 CPU seconds at tt, ss and ff (commit a65dcc6). Every point still ends with `Dynamic gmin stepping completed`, and a point that fails to converge voids the run.
