# spd and cp: detector path offset far beyond its budget under mismatch

The plan gives the detector path 12 ps of static error from mismatch: 4 ps for the samplers, 5 ps for the transconductor and 3 ps for the tap loads. The offset runs (`signoff sim signoff/aarphi.toml offset --corner tt`, 16 fixed seeds, commit 4e37286) put two tap buffers, the converters they drive, the dual sampler and the pump into an open-loop deck at 800 MHz, with the kit's mismatch switched on. Tap 0 and tap 4 come from bench sources whose edges match the line's taps (about 270 ps from 20 to 80 %), and `vctl` is held 1.1 V below the supply. The input timing offset is the delay of tap 4 at which the pump's net charge per cycle is zero, which is where the loop settles.

The offsets at tt ranged from -36.2 ps to +18.4 ps, with a spread of about 16 ps (one sigma) and a mean near -2 ps. Seed 7 alone uses more than the specification's 25 ps of static error. The worst offset was 49.6 ps at ss and 34.3 ps at ff, from the same seed. The deck run on its own without mismatch gives 0.9 ps at tt.

A scratch copy of the deck that also samples the held difference at zero phase error split the offset of six seeds (1, 3, 5, 6, 7 and 9) into two parts of about the same size. The held difference against phase error has a slope of about -5.5 mV/ps. At zero phase error it was offset by -118 mV to +6 mV, which moves the sampler path's null by up to -20 ps (seed 3). The pump added up to -21 ps more (seed 7). The likely sources are the small devices of the sampler's delay stages (input pairs of 2/0.15 um, triode loads of 0.7/0.5 um) and the pump's low-threshold mirrors of 8/0.35 um, which run near weak inversion, so a few millivolts of threshold mismatch become several per cent of the 100 uA branch currents.

The offset also needs about ten reference cycles to settle from the deck's operating point. It read -18 ps for seed 7 after three cycles, -37 ps after six and -36.2 ps after eight to 24, so the runs measure cycles 9 to 12.

## Fix

Four attempts were run through the same bench, each on the 16 fixed seeds.

| Attempt | Change | Worst offset (ps) | Spread, one sigma (ps) | Run |
|---|---|---|---|---|
| 1 | sampler pairs of 12/0.5 and 12/0.4 um with long tails and resistor loads, hold capacitors of 28 fF | 27.74 at tt | 15.2 | `signoff sim signoff/aarphi.toml offset --corner tt`, commit cd04af1 |
| 2 | as 1, with the pump's keep-alive sinks at four times the area | 27.65 at tt | 15.2 | scratch clone of cd04af1 |
| 3 | as 2, with the pump's mirrors at four times the area (twice the width and length) | 16.88 at tt | 9.8 | scratch clone of cd04af1 |
| 4 | as 3, with the pump's input pairs at four times the area | 14.65 at tt, 18.75 at ss | 8.3 at tt | scratch clone of cd04af1; `signoff sim ... offset --corner ss`, commit 1e775f6 |
| 5 | as 4, with the keep-alive sinks twice as long, 7.0 uA in place of 12.5 uA at tt | 16.92 at ss | | scratch clone of 1e775f6 |

From the spreads of attempts 2 to 4, the pump's mirrors gave about 13 ps (one sigma) of the first design's 15 ps, its input pairs about 3 ps, and the sampler and tap buffers about 4 ps together. A further attempt that doubled the mirrors' length again without their width gave offsets up to 127 ps at ss, because the higher overdrive left the input pairs without drain headroom, and it was dropped. Attempt 5 is the design. The loop bench adds the worst offset of the 16 seeds, taken in the band that the loop locks in, to the static error of its nominal loop, and the README gives the resulting static error at each corner.
