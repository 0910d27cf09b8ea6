# dl_stage: duty-cycle error under mismatch breaks the phase spacing

The mismatch bench (`signoff sim -j 1 signoff/aarphi.toml mismatch --samples 16`, commit 45a6c7e) trims each sample's line at tt to the detector's null at 800 MHz, with the inverted tap 4 lined up with tap 0, and measures the eight adjacent spacings. Six of the 16 samples exceed the specification's 10 ps, and the worst gives 27.1 ps (sample 16). The same bench without mismatch (`--samples 0`) gives 1.03 ps.

The error sits almost entirely in one spacing, from the rising crossing of tap 4 to the falling crossing of tap 1. Over the 16 samples it spread with a sigma of 12.2 ps, against 1.4 to 4.1 ps for the other seven. Each stage's loads carry a static differential offset from the mismatch of its two res_high_po resistors and its two triode pfets, so the output's rising and falling crossings move apart and the duty cycle changes a little at every stage. The changes add up along the line. In sample 16 the duty cycle falls from 49.7 % at tap 0 to 47.8 % at tap 4, and tap 4's levels sit 10 mV off centre. The detector nulls the falling crossing of tap 4, so the whole duty-cycle error of tap 4 (27 ps) lands in the spacing after its rising crossing.

A scratch deck with two devices of each kind over 12 seeds gave the kit's mismatch for the stage's devices. The 1.41/8 um resistors differ by about 1.1 % (one sigma), the 12/0.35 um low-threshold pfets by about 6 mV in threshold, and the 48/0.15 um switch pair by about 2.5 mV. At the stage's 0.35 mA per side, the resistor and pfet parts each give several millivolts of output offset, against an edge that rises by only a few millivolts a picosecond.

## Fix

A slow offset cancellation in each stage, a sense pair of 40 um2 that integrates the average of the stage's outputs and a small correction pair that takes the current that brings it to zero, held each tap's duty cycle at its own stage's sense offset. The detector still nulled the falling crossing of tap 4 against the rising crossing of tap 0. With it the mismatch bench, which let the cancellers settle before it finished the trim, gave 3.99 ps worst of 16 samples at tt (sample 12), against 27.1 ps in the run above, with the duty cycles of taps 0 to 4 between 49.75 and 50.35 % (`signoff sim signoff/aarphi.toml mismatch --samples 16 -j 2`, commit f05c764, schematic).

The canceller was taken out again at commit ae52518, because its start from a static operating point disturbed the closed loop's settling (see the failure note on the canceller's start in the closed loop), so the row stands in `signoff/pending`. The mismatch bench keeps printing each tap's duty cycle.
