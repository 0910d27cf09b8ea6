# dl_stage layout: m3 near the MIMs broke capm.11

## Cause

The first drawing stacked the band capacitors 1.0 um apart and put the output bus's m2 to m4 stacks 0.4 um from the bottom plates. Magic's full rules reported 60 of `MiM cap spacing to unrelated metal3 < 1.34um (capm.11)` between one MIM and the next capacitor's plate or a bus landing, and 18 of `Metal3 > 3um spacing to unrelated m3 < 0.4um (met3.3d)`.

## Fix

The capacitor column starts 1.2 um beyond the bus, so that every m3 landing of the bus stays at least 1.34 um from each MIM, and the capacitors are 1.6 um apart. Both DRC decks then passed (commit 6339357).
