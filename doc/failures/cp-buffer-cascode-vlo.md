# cp: the clamp buffer's output cascode left saturation with copy at vlo

## Cause

The repaired clamp buffer (commit f3b2aa9) was sized with scratch operating points, which put its output cascode `xbufcb` at 84 mV or more. The headroom bench, which sweeps `vctl` from `vlo` to `vhi` with the bias's own window at each supply and temperature, read `xbufcb` at 33.0 mV at ss, 1.71 V, -40 C with `copy` at `vlo` (`signoff sim signoff/aarphi.toml headroom --corner tt,ss,ff`, commit eea16e1's circuits before the fix, schematic). At ss and -40 C `vlo` sits 1.37 V below the supply, lower than the scratch sweep's window, and the cascode gate's resistor drop put the fold node about 0.22 V above ground, which left too little for the cascode below `copy`.

## Fix

The cascode gate's resistor `xbufrc` is 9.5 um long in place of 11 um, which lowers the fold node. `xbufcb` keeps 61.5 mV at ss, -40 C and the fold sources 57.2 mV at ff, 125 C, the smallest margins of the pump (headroom bench, commit 32d5138). The fold sources then carry 0.10 to 0.18 V over the corners and temperatures, 0.13 V at tt (the same bench's sweeps in CI of commit cfc264a). The pump bench's rows did not move (compliance 0.27 to 1.15 V at ss, monitor margins 12.3 and 12.6 mV, commit 32d5138).
