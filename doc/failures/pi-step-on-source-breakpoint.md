# Interpolator bench stopped on a source breakpoint

## Cause

The first interpolator bench at tt, with five delayed reference sources standing in for the line, limited the transient step to exactly one two-hundredth of the period. ngspice stopped at 120.7 ns with "timestep too small". That time is the end of an edge of the tap 2 source, so a time point fell a rounding error away from one of the source's own breakpoints. The same deck ran to the end with a step limit of 6.2 ps.

## Fix

The bench limits the step to a period divided by 201. The run keeps about 200 steps a cycle and no longer lands on the breakpoints of the reference source.
