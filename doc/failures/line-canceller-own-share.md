# dl_stage: a canceller that nulls its own stage's share left the row and the loop's tail unmet

Third attempt at row `phase_spacing` (DR-31), after the offset canceller of each line stage met the row but left a slow tail in the closed loop's settling (failure note on the canceller's start in the closed loop).

## Cause

The canceller of attempts 1 and 2 nulls the average of its own output, so each stage's canceller also integrates every duty-cycle error that reaches it from the stages before. A change of delay along the whole line, as in every lock transient, then kicks all of them at once, and their corrections add along the line. The third attempt made each stage null only its own share: the same 100 kohm averaging network on the stage's inputs, and a second 16/2.5 um sense pair on its own 4 uA tail, with its drains crossed against the output pair's on the same mirror and integrating node, so that the integrator stops where the output's average equals the input's. The rest of the canceller was that of commit eea16e1. The mismatch bench carried the four new averaging nodes of each stage through its balance and settling runs.

A scratch run of the line alone at tt, band 3, 800 MHz, with `vctl` ramped from the loop's preset to its lock point over 25 cycles, showed what it was meant to do. Just after the ramp, tap 4's falling edge less its rising edge stood 0.74 to 1.08 ps off, against 2.2 to 2.3 ps for the canceller of attempts 1 and 2, and it returned over more than 100 cycles.

It failed on both counts, on commit 6d5111d with the change applied to `dl_stage`, the mismatch bench and the trim's settling lines (schematic):

- **Row `phase_spacing`: 11.15 ps worst of 16, 2 samples over 10 ps** (`signoff sim signoff/aarphi.toml mismatch --samples 16 -j 4`, tt). Each stage now passes on the duty cycle it receives and adds its own residual, so the residuals add along the line: the duty cycle's sigma over the 16 samples grew from 0.08 % at tap 0 to 0.22, 0.34, 0.41 and 0.50 % at taps 1 to 4. The canceller that nulls each output had 3.99 ps worst of 16 on the stage of commit 6004210.
- **The loop's tail was smaller but slower** (`signoff sim signoff/aarphi.toml loop --corner tt,ss,ff --at fin=800e6` and `--at fin=600e6`, and the crossing configuration's loop at `ss_cold`, 800 MHz, with the balanced start of attempt 2):

  | Corner and frequency | Peak past lock (ps) | Error at the last cycle (ps) | Loop gain | Bandwidth (MHz) | Model against transistors (%) |
  |---|---|---|---|---|---|
  | tt, 800 MHz | 3.2 | 1.4 | 0.106 | 17.6 | 9.1 |
  | ss, 800 MHz | 4.1 | 3.8 | 0.054 | 8.0 | 7.4 |
  | ff, 800 MHz | 1.2 | 0.1 | 0.122 | 20.1 | 7.3 |
  | tt, 600 MHz | 1.3 | 0.6 | 0.115 | 13.7 | |
  | ss, 600 MHz | 3.6 | 3.1 | 0.085 | 9.9 | |
  | ff, 600 MHz | 2.7 | -1.0 | no figure | no figure | |
  | `ss_cold`, 800 MHz | 6.7 | 2.1 | 0.216 (fitted on the tail) | 49.6 | 27.7 |

  The error is measured from the reference to the rising edge of tap 4, while the detector holds its falling edge, so the tail is the move of tap 4's duty cycle. At ff and 600 MHz the loop bench found no bandwidth and exited with an error, which would fail CI. At ss and 800 MHz the tail had not settled in 140 cycles and added 2.1 ps to the static error (20.01 ps, against 17.93 ps with the canceller of attempt 2), and at ss and 600 MHz it left 3.18 ps where attempt 2 left 0.83 ps.

## Fix

Not made. The design keeps the stage without a canceller, and `phase_spacing` stands in `signoff/pending` with the three attempts. The attempts together show the trade: a canceller fast enough to settle in the benches' cycles moves the loop's settling, because the duty error that a delay slew makes is real at every tap. A canceller that nulls each output does not add up residuals along the line, but its corrections add up in a slew. A canceller that nulls each stage's share does the opposite. A way that is still open is a canceller with two speeds: fast while the band search holds the line at its probe, and about ten times slower once the loop closes. In the slower mode the tail of a lock transient shrinks with the integrator's speed, and the cancellers follow the move from the probe to the lock point over microseconds. That needs a port on the stage and an output of the sequencer, so it was left for a later release.
