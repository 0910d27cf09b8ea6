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

## Second round: the share of each device

With the paired pump the worst of the 16 seeds was 14.41 ps at tt (`signoff sim signoff/aarphi.toml offset --corner tt`, commit 414fee7), and 32 further seeds had put the spread near 10 ps (note on the hold delay at the slow corner). The worst of 16 moved by about 5 ps whenever devices were added ahead of the draws, so the static error row had no margin for the rebuilt sampler or the PTAT window.

A scratch copy of the offset deck at that commit, with mismatch off, moved one device at a time by its own one-sigma mismatch: the gate of each transistor by the kit's threshold coefficient over the square root of its area (3.36 mV um for `nfet_01v8`, 5.46 for `nfet_01v8_lvt`, 5.86 for `pfet_01v8` and 10.89 for `pfet_01v8_lvt`), and each resistor and capacitor by its own coefficient. One transient per device gave the change of the pump's net charge per cycle, and the deck's slope of 0.587 fC/ps turned it into an offset. The two tap buffers and the reference converter were given copies of their own, so that a device moves in one instance only. The root sum of squares over 136 devices is 8.49 ps, near the spread of the seeds, so the offset is linear in the mismatch and the shares add. `make offset-shares` (`bench/offset_shares.py`) now makes the same table from an offset bench run, with the run folder's `.spiceinit`, and gave the same figures at tt:

| Part | Share, one sigma (ps) | Largest devices (ps each) |
|---|---|---|
| pump | 7.62 | diodes `xdiodex`, `xdiodey` 4.19; mirror units `xsource`, `xmirror` 2.12; sink mirror `xsink`, `xsinkd` 1.77; band units 1.53; input pairs 0.70 |
| each tap buffer | 2.37 | input pair 1.65 |
| sampler | 1.70 | load resistors 0.52, first-stage pairs 0.47 |
| reference converter | 0.01 | |

The low-threshold p devices of the pump's mirrors mismatch about three times as much as n devices of the same area, and the diode's mismatch reaches every source unit. The pump passes far more charge through its mirrors at balance, from the tails and the keep-alive current, than it steers per picosecond of error: the diode `xdiodex` carries 23.9 uA on average at tt, about 30 fC a cycle, and band 3's source units three times that, so a mismatch of 1% in the mirror ratio is an offset of about 1.5 ps against the slope of 0.587 fC/ps (average from a scratch copy of the same deck).

The same scratch deck gave the pump's share for each change below (pump alone, same slope read from each deck):

| Attempt | Change | Pump share (ps) | Slope (fC/ps) |
|---|---|---|---|
| 6 | keep-alive sinks twice as long again, 3.6 uA | 6.82 | 0.627 |
| 7 | a degeneration resistor of about 3 kohm a unit under every p mirror device | 9.17 | 0.266 |
| 8 | sink mirror at four times the area, same W/L | 7.31 | 0.588 |
| 9 | 6 and 8, and the tails at 12.5 uA with half the pairs' degeneration | 5.89 | 0.624 |
| 10 | 9 with the diodes at 8/1.4 um, a unit's W/L at four times the area | 4.27 | 0.667 |
| 11 | 6 and 8 with the diodes at 8/1.4 um | 4.91 | 0.629 |

Attempt 7 took about 0.1 V from the input pairs' drains at the pumping current, and they went into triode, halving the gain. The rebuilt sampler of the note on the hold delay holds its nodes up to the supply, which took the same headroom: with it the slope fell to 0.454 fC/ps and the pump's share rose to 5.73 ps. A common-mode resistor of about 1.3 kohm over each of its second stages puts the held nodes between 1.17 and 1.48 V at tt and gives the slope back (0.634 fC/ps). With that sampler and attempt 10 the root sum of squares is 6.25 ps: pump 4.52, each tap buffer 2.63, sampler 2.19.

Attempts 10 and 11 both ran in the closed loop at tt, 800 MHz (`signoff sim signoff/aarphi.toml loop --corner tt --at fin=800e6`, on the merge of the rebuilt sampler with its common-mode resistors and the PTAT window). Attempt 10 gave a worst offset of 10.00 ps and a nominal static error of 7.16 ps, 17.16 ps in all. Attempt 11 gave 9.19 ps and 2.29 ps, 11.48 ps in all, with a correction of 0.181 a cycle and no overshoot. The halved tails of attempt 10 cost 5 ps of the nominal loop's static error.

Attempt 11 (commit 06b4c23, on a branch that is not merged) then ran at the other corners. At ss, 800 MHz the static error was 18.23 ps (5.80 + 12.43), against 21.48 ps before. But its larger diodes and smaller keep-alive current slow the recovery of `x` and `y` (see the note on the pump's late charge). The carry-over that the block fit reads from the pump's charge per cycle rose from 0.15 to 0.27 at tt and from 0.38 to 0.46 at ss, 800 MHz, and the model missed the transistors' settling by 15.6% at tt and 17.0% at ss against 7.6% before. At ss the band table's four cycles a level no longer settled, so the fit read the gain of bands 1 to 4 as 1.66 times that of band 0, and the model's bandwidth as 44.1 MHz against its row's 40 (`signoff sim signoff/aarphi.toml model --corner ss`). At ff, 600 MHz in band 7, near `vhi`, the closed loop's correction read 0.455 a cycle (59.8 MHz against the row's 40) with 0.9% of overshoot, against 0.249 before. A scratch copy of the fit's pump deck at tt, 800 MHz gave a carry-over of 0.175 for the old pump, 0.19 with the sink mirror alone at four times its area, 0.225 with the halved keep-alive current as well, 0.27 with the larger diodes and the old keep-alive current, and 0.31 for attempt 11. The pump of the previous release therefore stays. The detector offset comes down only with a pump whose mirror nodes recover within the cycle while they pass less charge at balance, which the note on the pump's late charge also asks for.

With the pump of the previous release beside the rebuilt sampler and its common-mode resistors, the scratch deck gives a root sum of squares of 8.96 ps (pump 7.86, each tap buffer 2.63, sampler 2.17), and the closed loop with the PTAT window as well gave static errors of 18.32 ps at tt (2.97 + 15.35) and 26.86 ps at ss (5.78 + 21.09) (commit 6fc35c2, on a branch that is not merged), so the static error row still has no margin at ss.

The tap buffers' share, now the second largest, belongs to the line: their input pairs load the stages, and they are left for the drawn stage.
