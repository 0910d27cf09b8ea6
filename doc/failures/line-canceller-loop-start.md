# dl_stage: the offset canceller's start disturbed the closed loop

## Cause

A slow offset cancellation in each line stage (commits 7b59073 to 8ab55c7, merged at 8601a14) held every tap's duty cycle and met row `phase_spacing`, with 3.99 ps worst of 16 samples on the stage of commit 6004210 and 7.10 ps worst of 15 on the repaired stage of commit eea16e1 (`signoff sim signoff/aarphi.toml mismatch --samples 16`, schematic). The closed loop bench starts from an operating point with a static clock. Each stage's output then stays in one state until the first edge reaches it, a time that grows along the line, so every canceller's integrator takes a kick at the start that its own loop removes only over about 95 ns. The loop bench runs 140 cycles (175 ns at 800 MHz), and the kicks moved the falling crossing of tap 4 by several picoseconds while the loop settled. On commit eea16e1 (`signoff sim signoff/aarphi.toml loop --corner C --at fin=F`, schematic):

| Corner and frequency | Overshoot (%) | Loop gain | Bandwidth (MHz) | Model against transistors (%) |
|---|---|---|---|---|
| tt, 800 MHz | 2.4 | 0.122 | 21.2 | 12.1 |
| tt, 600 MHz | 1.2 | 0.140 | 17.7 | |
| ss, 800 MHz | 0.5 | 0.058 | 8.6 | 9.6 |
| ff, 800 MHz | 2.2 | 0.169 | 31.6 | 12.4 |
| ff, 600 MHz | no figure | no gain found | no figure | |
| `ss_cold`, 800 MHz (crossing configuration) | 6.6 | 0.249 | 61 | 30.8 |

At ff and 600 MHz the error passed lock by 9.0 ps, swung back to -3.2 ps and was still moving by 0.16 ps a cycle at the end, and the gain fit, which takes the cycles within the pump's 10 ps linear span, found no gain inside its search. At `ss_cold` the same circuits without the canceller (commit b0f344b) gave no overshoot, a gain of 0.172 and 34.7 MHz, so the 61 MHz figure comes from the tail in the fitted cycles. In the chip the cancellers settle during the band search, which runs the line for microseconds before the loop closes, so the kick is a property of the bench's start, but a canceller only about ten times slower than the loop can still move the loop's settling.

## Fix

Not made. After the first attempt the canceller was taken out of `dl_stage` again, and `phase_spacing` stands in `signoff/pending`. The second attempt, below, started the reference balanced, and showed that the start was not the cause. A loop bench that starts the cancellers from their settled state would not help either, because the nominal loop has no mismatch and its cancellers settle where they start. The third attempt, a canceller that nulls only its own stage's share, is in the failure note on the canceller that nulls its own stage's share.

## Attempt 2: a balanced start of the reference

The second attempt put the canceller of commit eea16e1 back into `dl_stage` and started the loop bench's reference balanced: `outp - outn` at zero through the operating point, a first high phase of a quarter period, and the usual square wave after it (`ref_source_balanced` in the bench's reference source). A square wave started in the middle of its high phase has a running mean that swings about zero from the first edge, so no stage's averaging node takes a kick at the start. The runs were `signoff sim signoff/aarphi.toml loop --corner tt,ss,ff --at fin=600e6,800e6` and the crossing configuration's loop at `ss_cold`, 800 MHz, on commit 6d5111d with the canceller's commits restored (`git revert` of ae52518) and the balanced start, schematic:

| Corner and frequency | Overshoot (%) | Loop gain | Bandwidth (MHz) | Model against transistors (%) |
|---|---|---|---|---|
| tt, 800 MHz | 2.8 | 0.115 | 19.5 | 15.3 |
| tt, 600 MHz | 1.2 | 0.144 | 18.4 | |
| ss, 800 MHz | 0.7 | 0.058 | 8.7 | 11.8 |
| ss, 600 MHz | 0.9 | 0.103 | 12.6 | |
| ff, 800 MHz | 1.7 | 0.148 | 26.1 | 13.0 |
| ff, 600 MHz | 5.0 | 0.0115 (fitted on the tail) | 1.1 | |
| `ss_cold`, 800 MHz (crossing configuration) | 7.2 | no figure | no figure | 36.6 |

The tail stayed: at ff and 600 MHz the error passed lock by 7.7 ps, swung to -3.3 ps and settled over about 100 cycles, and at `ss_cold` it passed lock by 7.8 ps. So the kick at the start was not the cause. A scratch run of the line alone at tt, band 3, 800 MHz, with the balanced reference and `vctl` ramped from the loop's preset (0.557 V) to its lock point (0.791 V) over 25 cycles and then held, shows the mechanism. While the delay grows, each tap's high phase is longer than its low phase by the delay added in half a period: tap 4's duty cycle moves by -2.7 ps during the ramp, without a canceller as with one. Without a canceller it returns at once when the ramp ends. With one, every canceller has integrated that error, and each stage's canceller sees the sum of the errors of all the stages before it, so the corrections add along the line. Tap 4's falling edge less its rising edge then stood 2.3 ps off after the ramp and took about 100 cycles to return, and the loop, which holds the falling edge of tap 4, carries that move as the slow tail of its rising edge. The tail is the canceller's answer to a change of delay, which every lock transient makes. The bench's balanced start was taken out again with the canceller.

## The canceller as it was


Each `dl_stage` holds its own output duty cycle at 50 % with a slow loop, so the load mismatch of one stage and the duty cycle it receives do not reach the next tap. Two chains of 100 kohm (res_high_po, 10 kohm at the output and 90 kohm after it) average `outp` and `outn` onto the gates of a 16/2.5 um sense pair in weak inversion. A low-threshold 32/4 um mirror makes the pair an integrator, whose output `hold` carries 0.25 pF to the mirror node. A low-threshold 3/0.5 um correction pair, with its gates on `hold` and on the mirror node and a 16 uA tail from `vbn`, sinks current from both outputs and takes more from the one whose average is high. The loop's equilibrium sets the average of `outp - outn` to the sense path's own offset, not to the loads'.

The subcircuit started its averaging nodes balanced with `.ic`, because an operating point with a static clock would drive the integrator to a rail. With balanced inputs the integrator's operating point puts `hold` on the mirror node, so a bench needs nothing more for a nominal run. A netlist that replaces the schematic stage, such as the drawn one, must carry the same `.ic` lines. ngspice applies them in the operating point of `tran` and ignores them in a plain `op`.

| Figure at tt | Value | Run |
|---|---|---|
| canceller supply current, one stage | 22.6 uA, 16 uA of it in the correction pair | scratch operating point of one stage at vsg 1.08 V, band 0, inputs tied |
| added capacitance on `outp` and on `outn` | 3.1 to 3.4 fF from 1.6 GHz to 400 MHz | the same scratch deck, AC admittance at `outp` with and without the canceller |
| output offset left by the sense path, one sigma | 1.13 mV over 29 seeds, and 6.86 mV in seed 18, where the correction pair is fully steered | the same scratch deck, 30 mismatch seeds, against 5.7 mV without the canceller |
| settling time constant | 90 to 95 ns, 1.7 to 1.8 MHz as a first-order loop | scratch transient of three stages at vsg 1.08 V, band 0, with 8 uA drawn from the middle stage's output |
| line delay, tap 0 to tap 4, band 0 at vlo and vhi | 349.2 and 609.8 ps, against 345.3 and 600.9 ps without | `signoff sim signoff/aarphi.toml line --corner tt`, commit 7b59073 and its parent 6004210 |
| line delay, tap 0 to tap 4, band 7 at vlo and vhi | 691.1 and 1349.0 ps, against 686.8 and 1336.3 ps without | same |

Every device of the canceller that must stay saturated keeps at least 50 mV of Vds - Vdsat at 1.71 V, -40 and 125 C, tt, ss and ff, with vsg at 0.88 and 1.32 V and the stage's inputs tied (scratch operating points). The least is the correction pair's tail, 72 mV at ss, -40 C, vsg 1.32 V.

The mismatch bench of commit f05c764 started every canceller balanced, trims the line coarsely to the detector's null, lets the cancellers settle for 320 reference cycles at that trim, and finishes the trim with short runs that start from the settled state. The measured run starts from that state too, and the bench prints each tap's duty cycle and how far each stage's `hold` moved by the last measured cycle. A run from a static operating point cannot start the outputs of tap 4 and of the dummy stage in step with their ripple, so their hold nodes step by 10 to 23 mV at tt by the last measured cycle. A scratch run of three stages at tt moved a duty cycle by 3.5 ps for 60 mV on hold, so stage 4's step of up to 14 mV moves tap 4's duty cycle by about 0.8 ps. At ff stage 4 steps by up to 27 mV, about 1.6 ps at that scale, so the ff figures below carry that much of the bench's own start. To run the bench at the other corners, you give the corner:

```
signoff sim signoff/aarphi.toml mismatch --corner ss --samples 16 -j 2 --out build/runs/mismatch_ss
signoff sim signoff/aarphi.toml mismatch --corner ff --samples 16 -j 2 --out build/runs/mismatch_ff
```

| Corner | Samples | Worst adjacent spacing error (ps) | Samples over 10 ps | Run |
|---|---|---|---|---|
| tt | 16 | 3.99 (sample 12) | 0 | `signoff sim signoff/aarphi.toml mismatch --samples 16 -j 2`, commit f05c764 |
| ss | 4 | 3.13 (sample 1) | 0 | the command above with `--samples 4 -j 1`, commit f05c764 |
| ff | 4 | 5.96 (sample 4) | 0 | the command above with `--samples 4 -j 1`, commit f05c764 |

At tt the duty cycles of taps 0 to 4 stay between 49.75 and 50.35 % over the 16 samples, and the bench took 73.3 CPU-minutes, 4.6 a sample (`make cpu-time RUNS=build/runs/NAME`), against 0.7 to 1.2 a sample before the cancellers. The settling run takes most of it. The runs at ss and ff took 3.6 and 5.4 CPU-minutes a sample. Only 4 samples were run at ss and ff, so those rows give no worst of 16.

