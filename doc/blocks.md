# Block interfaces

Every analog block of aarphi is one subcircuit in `analog/NAME.spice`, simulated on the SKY130 models under `$PDK_ROOT` in ngspice. The parents `dl_line` and `dll_core` in `analog/top/` only instantiate blocks. This page gives the ports, levels and bias conventions that the blocks share, so that each block can be designed and tested against its neighbours.

## Levels

| Net kind | Level | Timing point |
|---|---|---|
| CML pair (`*_p`, `*_n`) | high at `vdd`; the taps' single-ended swing is 337 to 401 mV at lock and 210 to 577 mV over the tuning window at tt, ss and ff (line bench, the CI sign-off run of commit a69abdc, schematic) | differential zero crossing |
| CMOS signal | rail to rail | `vdd/2` crossing |
| `vctl` | between `vlo` and `vhi`, both referred to `vdd` | |
| Band and code bits | CMOS levels, static during a run | |

The supply is 1.8 V at the typical corner, 1.71 V at the slow corner (ss, 125 C, high resistors and capacitors) and 1.89 V at the fast corner (ff, -40 C, low resistors and capacitors).

## Bias

`dl_bias` makes one NMOS gate bias, `vbn`, for every CML tail. The reference device is an `nfet_01v8` of W = 2 um, L = 0.5 um, which carries 50 uA at `vbn` at the typical corner. A tail for current I is an `nfet_01v8` of L = 0.5 um and W = 2 um times I / 50 uA, built from whole multiples of the reference device where the ratio allows. Its current follows the supply with the slope that `dl_bias` gives it, which is what keeps the line's delay steady against supply.

A bench that runs without `dl_bias` makes `vbn` with a 50 uA source into a diode-connected reference device.

## Ports

| Block | Ports | Notes |
|---|---|---|
| `dl_stage` | `inp inn outp outn vctl band0 band1 band2 vbn vdd vss` | band 0 is the fastest band, band 7 the slowest |
| `dl_bias` | `vbn vlo vprobe vhi en vdd vss` | `en` high turns the bias on; `vprobe` is a fifth of the window above `vlo`, where the band search probes and where `ctl_reset` holds `vctl` |
| `tap_buf` | `inp inn outp outn vbn vdd vss` | |
| `c2c` | `inp inn out vbn vdd vss` | `out` rises when `inp - inn` rises |
| `spd` | `ref_p ref_n fb_p fb_n clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd vss` | `fb` is the inverted tap 4, so the parent connects `fb_p` to tap 4's `n` side; both inputs pass matched CML delay buffers ahead of the samplers, so that they cross near the sampling edge; the samplers track while `clk` is low and hold levels within 0.5 V of `vdd` |
| `cp` | `ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl vprobe ctl_reset band0 band1 band2 vbn vdd vss` | pumps for a fixed time of about 450 ps at tt after each rising `clk` edge, ended early by the falling edge; each input pair compares like sides of the two held paths (`fb_hold_p` with `ref_hold_p`, `fb_hold_n` with `ref_hold_n`), so both sit at balance in lock wherever the sampling edge falls; `ctl_reset` clamps `vctl` to `vprobe`; the band bits take the line's band code, and the pump's gain falls with the band code, from four mirror units in band 0 to two in band 7 |
| `loop_cap` | `vctl vdd` | 3.2 pF of MIM capacitor |
| `vctl_mon` | `vctl vlo vhi clk at_lo at_hi vdd vss` | |
| `pi` | `tap0_p tap0_n ... tap4_p tap4_n sel_even0 sel_even1 sel_odd0 sel_odd1 weight0 ... weight7 outp outn vbn vdd vss` | tap 0 drives only dummy mux pairs |
| `tx_drv` | `in out vdd vss` | drives four `sky130_fd_sc_hd__dfxtp_1` clock pins |
| `tspc_div8` | `clk rst_n clk_logic vdd vss` | |
| `tap_flops` | `tap1 tap2 tap3 tap4b ref harm0 harm1 harm2 short vdd vss` | CMOS inputs from `c2c`; `tap4b` comes from tap 4's converter with its inputs crossed, so it rises when tap 4 falls |

## Line stage offset cancellation

Each `dl_stage` holds its own output duty cycle at 50 % with a slow loop, so the load mismatch of one stage and the duty cycle it receives do not reach the next tap. Two chains of 100 kohm (res_high_po, 10 kohm at the output and 90 kohm after it) average `outp` and `outn` onto the gates of a 16/2.5 um sense pair in weak inversion. A low-threshold 32/4 um mirror makes the pair an integrator, whose output `hold` carries 0.25 pF to the mirror node. A low-threshold 3/0.5 um correction pair, with its gates on `hold` and on the mirror node and a 16 uA tail from `vbn`, sinks current from both outputs and takes more from the one whose average is high. The loop's equilibrium sets the average of `outp - outn` to the sense path's own offset, not to the loads'.

The subcircuit starts its averaging nodes balanced with `.ic`, because an operating point with a static clock would drive the integrator to a rail. With balanced inputs the integrator's operating point puts `hold` on the mirror node, so a bench needs nothing more for a nominal run. A netlist that replaces the schematic stage, such as the drawn one, must carry the same `.ic` lines. ngspice applies them in the operating point of `tran` and ignores them in a plain `op`.

| Figure at tt | Value | Run |
|---|---|---|
| canceller supply current, one stage | 22.6 uA, 16 uA of it in the correction pair | scratch operating point of one stage at vsg 1.08 V, band 0, inputs tied |
| added capacitance on `outp` and on `outn` | 3.1 to 3.4 fF from 1.6 GHz to 400 MHz | the same scratch deck, AC admittance at `outp` with and without the canceller |
| output offset left by the sense path, one sigma | 1.13 mV over 29 seeds, and 6.86 mV in seed 18, where the correction pair is fully steered | the same scratch deck, 30 mismatch seeds, against 5.7 mV without the canceller |
| settling time constant | 90 to 95 ns, 1.7 to 1.8 MHz as a first-order loop | scratch transient of three stages at vsg 1.08 V, band 0, with 8 uA drawn from the middle stage's output |
| line delay, tap 0 to tap 4, band 0 at vlo and vhi | 349.2 and 609.8 ps, against 345.3 and 600.9 ps without | `signoff sim signoff/aarphi.toml line --corner tt`, commit 7b59073 and its parent 6004210 |
| line delay, tap 0 to tap 4, band 7 at vlo and vhi | 691.1 and 1349.0 ps, against 686.8 and 1336.3 ps without | same |

Every device of the canceller that must stay saturated keeps at least 50 mV of Vds - Vdsat at 1.71 V, -40 and 125 C, tt, ss and ff, with vsg at 0.88 and 1.32 V and the stage's inputs tied (scratch operating points). The least is the correction pair's tail, 72 mV at ss, -40 C, vsg 1.32 V.

The mismatch bench (`bench/mismatch.tcl`) starts every canceller balanced, trims the line coarsely to the detector's null, lets the cancellers settle for 320 reference cycles at that trim, and finishes the trim with short runs that start from the settled state. The measured run starts from that state too, and the bench prints each tap's duty cycle and how far each stage's `hold` moved by the last measured cycle. A run from a static operating point cannot start the outputs of tap 4 and of the dummy stage in step with their ripple, so their hold nodes step by 10 to 23 mV at tt by the last measured cycle. A scratch run of three stages at tt moved a duty cycle by 3.5 ps for 60 mV on hold, so stage 4's step of up to 14 mV moves tap 4's duty cycle by about 0.8 ps. At ff stage 4 steps by up to 27 mV, about 1.6 ps at that scale, so the ff figures below carry that much of the bench's own start. To run the bench at the other corners, you give the corner:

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

## Interpolator phases

The eight phases are numbered by their delay after tap 0 in eighths of a period. Phase 0 is the inverted tap 4, which lines up with tap 0 one period later, and phase 4 is tap 4. The even mux picks phase 0, 2, 4 or 6 (inverted tap 4, tap 2, tap 4, inverted tap 2) by `sel_even`, and the odd mux picks phase 1, 3, 5 or 7 (tap 1, tap 3, inverted tap 1, inverted tap 3) by `sel_odd`. Each asserted `weight` bit steers one of eight unit currents to the odd mux.

Code c selects phase k = c / 8 and weight s = c mod 8. For even k the even mux carries phase k at 8 - s units and the odd mux phase k + 1 at s units. For odd k the odd mux carries phase k at 8 - s units and the even mux phase k + 1 at s units. Code 32 is tap 4 alone.

## Conventions in the netlists

Every MOSFET carries `ad as pd ps`. For a device of width W without fingers that is ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um. Every long net carries its estimated wire load as a capacitor named `cw_NET`. No B, E, F, G or H source, ideal switch or XSPICE element stands in a block.
