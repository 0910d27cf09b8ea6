# Block interfaces

Every analog block of aarphi is one subcircuit in `analog/NAME.spice`, simulated on the SKY130 models under `$PDK_ROOT` in ngspice. The parents `dl_line`, `dll_detect` and `dll_core` in `analog/top/` only instantiate blocks, with the wires between them. This page gives the ports, levels and bias conventions that the blocks share, so that each block can be designed and tested against its neighbours.

## Levels

| Net kind | Level | Timing point |
|---|---|---|
| CML pair (`*_p`, `*_n`) | high at `vdd`; the taps' single-ended swing is 320 to 412 mV at lock and 206 to 572 mV over the tuning window at tt, ss and ff (`line_trim`, commit 1d8e502, schematic) | differential zero crossing |
| CMOS signal | rail to rail | `vdd/2` crossing |
| `vctl` | between `vlo` and `vhi`, both referred to `vdd` | |
| Band and code bits | CMOS levels, static during a run | |

The supply is 1.8 V at the typical corner, 1.71 V at the slow corner (ss, 125 C, high resistors and capacitors) and 1.89 V at the fast corner (ff, -40 C, low resistors and capacitors).

## Bias

`dl_bias` makes one NMOS gate bias, `vbn`, for every CML tail. The reference device is an `nfet_01v8` of W = 2 um, L = 0.5 um, which carries 50 uA at `vbn` at the typical corner. A tail for current I is an `nfet_01v8` of L = 0.5 um and W = 2 um times I / 50 uA, built from whole multiples of the reference device where the ratio allows. Its current follows the supply with the slope that `dl_bias` gives it, which is what keeps the line's delay steady against supply.

A bench that runs without `dl_bias` makes `vbn` with a 50 uA source into a diode-connected reference device.

Every current in `dl_bias` comes from a threshold-referenced core. The gate-source voltage of an LVT nfet across a res_high_po resistor sets about 9.5 uA at tt, and a PMOS mirror of 16/4 um units copies it once into the window string and fifteen times into the tail reference. A branch whose current rises with the supply takes part of the tail reference's current, so the tails fall as the supply rises. The window edges and the probe hang from `vdd` on resistors that match the core's, so they are referred to `vdd` and scale with the core's reference voltage rather than with the sheet resistance.

| Corner | Core current (uA) | `vdd - vlo` (V) | `vdd - vprobe` (V) | `vdd - vhi` (V) | Reference current in `xref` (uA) | Tail fall for 1 % of supply, 1.71 to 1.89 V (%) |
|---|---|---|---|---|---|---|
| tt | 9.47 | 1.322 | 1.229 | 0.883 | 101.9 | 0.57 |
| ss | 7.86 | 1.281 | 1.191 | 0.856 | 86.2 | 0.58 |
| ff | 11.22 | 1.347 | 1.252 | 0.900 | 117.8 | 0.56 |

At 1.71 V every device that must stay saturated (the core, the mirrors, `xref` and the slope branch's mirror) keeps at least 80 mV of Vds - Vdsat at tt, ss and ff, at -40 and 125 C. The least is the follower `xm2` at ss and -40 C. The core's two branches carry the same current within 3 %.

With `en` high the bias starts from a supply ramp of 0 to 1.71 V in 1 us. One microsecond after the ramp ends the core carries 9.46 uA at tt, 7.86 uA at ss, 11.20 uA at ff and 9.42 uA at ss and -40 C, which are its operating points, and the start-up device carries under 0.02 nA. A start from 0 V on every node under a full supply (`uic`) reaches the same points. After `en` rises the core is within 5 % of its current in 0.18 us, and the tail reference within 1 % in 0.92 us at ss.

The figures in this section come from operating points and transients of `dl_bias` alone in scratch ngspice decks with the kit's models of each corner, on the schematic of commit d0b0972. The corners are those of the sign-off (tt at 1.8 V and 27 C, ss at 1.71 V and 125 C, ff at 1.89 V and -40 C) except where a temperature or supply is named.

`vctl_mon` does not use `vbn`. Its preamplifiers take about 8 uA a branch at tt from the block's own resistor, and the whole monitor draws 32.64 uA at tt with a 100 MHz clock (pump bench, `signoff sim signoff/aarphi.toml pump --corner tt`, commit f90084d, schematic). The interpolator's eight unit sources are tails on `vbn` like the line's, and its mixer pairs are low-threshold devices, so that the units stay saturated where `vbn` is highest (ss transistors with low resistors).

## Line stage

`dl_stage` is a CML pair of 48/0.15 um nfets on a 0.7 mA tail of 14 reference devices. Each output is loaded by a res_high_po of about 2.1 kohm in parallel with a 12/0.35 um low-threshold pfet whose gate is `vctl`, so the delay follows the load's conductance. At `vlo` the pfet carries most of the current and the swing is smallest. Toward `vhi` the pfet turns off and the resistor takes over, which raises delay and swing together.

Where the pfet is nearly off at the slow end (slow transistors, -40 C), the resistor alone would swing the output by more than 1 V and take the switch pair out of saturation. A diode-connected 12/0.15 um `nfet_01v8_lvt` from vdd to each output starts to conduct about a body-biased threshold below vdd and holds the swing inside the pair's headroom. Its threshold falls with temperature as the pair's headroom does, so it leaves the swing at the fast end and the tuning at ff, 125 C, 1.71 V as they were.

Each output carries a fixed MIM capacitor of about 38 fF and a bank of 48, 93 and 202 fF for band bits 0, 1 and 2. An nfet of 4, 8 or 16 um switches each bank capacitor to vss, and a 0.42/0.5 um pfet ties a switched-off plate to its own output. Band 0 has only the fixed capacitor and the parasitics. It keeps about 25 % of speed in reserve at ss, because an extracted line runs at 0.45 to 0.8 of its schematic, and the larger bank steps hold the slowest band at ff below 600 MHz.

The stage is drawn (`layout/dl_stage.tcl`, 46.8 by 37.5 um), and its schematic carries no wire estimate. The capacitance-only extraction puts 38.8 fF on each output to every other net, and the two sides agree within 0.05 fF (failure note on the drawn outputs' load). Before the drawing the schematic carried an 8 fF estimate on each output. The operating points below were taken with 10 uA drawn from each output, as planned for an offset canceller that this release does not carry, and the line runs at that commit carried a 5 fF stand-in for its input devices on each output.

### Operating points

You can read the operating points in a scratch deck of four stages in a chain on `dl_bias`, with `vctl` at the window's edges and 10 uA drawn from every output. The table gives the third stage's single-ended swing and the Vds - Vdsat of its conducting switch device and of its tail, at 1.71 V (commit 1d8e502, schematic). A sweep of `vctl` over the window in 50 mV steps gave no smaller pair margin than 58 mV.

| Process, resistors and capacitors | Temperature (C) | Swing at `vlo`, `vhi` (V) | Pair margin at `vhi` (mV) | Tail margin at `vhi` (mV) |
|---|---|---|---|---|
| tt, typical | -40 | 0.339, 0.764 | 102 | 538 |
| tt, typical | 125 | 0.346, 0.637 | 101 | 517 |
| ss, high | -40 | 0.381, 0.828 | 61 | 511 |
| ss, high | 125 | 0.361, 0.705 | 59 | 483 |
| ff, low | -40 | 0.333, 0.692 | 146 | 576 |
| ff, low | 125 | 0.346, 0.578 | 139 | 535 |
| ss, low (crossing `ss_rc_low`) | 125 | 0.483, 0.763 | 17 | 397 |

At the crossing `ss_rc_low` the bias gives 0.83 mA tails and the pair keeps only 17 mV at `vhi` (see the failure note on the switch pair at the slow end).

### Line figures

The figures below come from `signoff sim signoff/aarphi.toml line_trim --corner C --out build/runs/NAME` at tt, ss and ff, and from the same bench in the crossing configuration at `ss_cold` and `ff_hot_low`, all at commit 1d8e502 (schematic). The band figures at `ff_rc_high` and `ss_rc_low` come from the `line` bench in the crossing configuration at the same commit. The swings are those of tap 4 on the trimmed band, in the transient at each point's lock frequency, and the gain is that of the line trimmed to half a period at 800 MHz. The gain at 600 MHz comes from a scratch copy of the bench that trims the band that `line_trim`'s rule would pick at 600 MHz, the slowest band that is 80 ps short of half a period at `vlo`.

| Figure | tt | ss | ff | `ss_cold` | `ff_hot_low` | `ff_rc_high` | `ss_rc_low` |
|---|---|---|---|---|---|---|---|
| lowest frequency of the slowest band (MHz) | 386.0 | 289.0 | 551.0 | 259.0 | 520.0 | 391.5 | 428.9 |
| highest frequency of the fastest band at the probe voltage, with the skew (MHz) | 1292.7 | 997.5 | 1698.2 | 1163.8 | 1252.9 | 1460.6 | 1170.1 |
| smallest overlap of adjacent bands (%) | 42.1 | 29.6 | 51.4 | 71.7 | 19.0 | 48.0 | 27.7 |
| band span | 4.561 | 4.403 | 4.588 | 6.182 | 3.202 | 5.305 | 3.579 |
| smallest tuning ratio of a band | 1.678 | 1.552 | 1.761 | 2.080 | 1.373 | 1.793 | 1.470 |
| swing at `vlo`, at `vhi` and at lock (mV) | 222, 572, 320 | 249, 542, 412 | 206, 548, 345 | 263, 753, 358 | 208, 423, 323 | | |
| trimmed band and `vsg` at 800 MHz (V) | 4, 1.125 | 1, 0.979 | 7, 1.071 | 3, 1.171 | 4, 0.973 | | |
| line gain at 800 MHz (ps/V) | 547.1 | 552.8 | 703.6 | 843.2 | 402.5 | | |
| trimmed band and line gain at 600 MHz (ps/V) | 7, 764.6 | 4, 612.1 | 7, 1253.1 | 6, 1006.1 | 7, 572.8 | | |
| line supply current (mA) | 5.254 | 4.325 | 6.179 | 5.051 | 5.113 | | |

The line supply current is that of the six stages and five tap buffers, and the clamp adds none, because it only carries part of the tail. Band 0 tunes least at every corner. At `ff_hot_low` its tuning ratio fell from 1.396 to 1.373 with its smaller load, and the clamp alone left it at 1.395. At `ss_rc_low`, where the tails are largest, it fell from 1.560 to 1.470, of which the clamp alone took it to 1.513 (a scratch copy of the line bench's deck that runs only band 0 and band 7).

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
| `vctl_mon` | `vctl vlo vhi clk at_lo at_hi vdd vss` | `at_lo` is high while `vctl` is at or below `vlo`, and `at_hi` while it is at or above `vhi`; each flag is decided while `clk` is high and held while it is low, and switches about 12 mV inside the window at tt, ss and ff (`signoff sim signoff/aarphi.toml pump --corner C`, commit f90084d, schematic) |
| `pi` | `tap0_p tap0_n ... tap4_p tap4_n sel_even0 sel_even1 sel_odd0 sel_odd1 weight0 ... weight7 outp outn vbn vdd vss` | tap 0 drives only dummy mux pairs |
| `tx_drv` | `in out vdd vss` | drives four `sky130_fd_sc_hd__dfxtp_1` clock pins |
| `tspc_div8` | `clk rst_n clk_logic vdd vss` | |
| `tap_flops` | `tap1 tap2 tap3 tap4b ref harm0 harm1 harm2 short vdd vss` | CMOS inputs from `c2c`; `ref` comes from a converter of its own on tap buffer 0, not from the reference clock; `tap4b` comes from tap 4's converter with its inputs crossed, so it rises when tap 4 falls |
| `spd_dummy` | `inp inn vss` | the load of the sampler's input pair on tap buffers 1 to 3, as MOS capacitors |
| `c2c_dummy` | `inp inn vss` | the load of a converter's input pair, on tap buffers 1 to 4 |

## Tap flops

On each rising reference edge the tap flops decide which of taps 1 to 3 rose in the half period before it, and whether the inverted tap 4, held back by the skew, did. Each flag is an arbiter between the reference request and one tap's request, so the reference and every tap must reach the arbiters through equal delays. The parent `dll_detect` keeps them equal stage by stage.

| Stage | Load on every path |
|---|---|
| tap buffer | the sampler's input pair (real on buffers 0 and 4, `spd_dummy` on 1 to 3) and two converter inputs (`c2c_dummy` where the second is not used), with 10 fF of wire |
| converter | one flop input inverter and 5 fF; the reference clock for the sampler, pump and divider has a converter of its own |
| request inverter | four arbiter inputs, the capture inverter and 3 fF, real on the reference request and dummy gates on the tap requests |

Only the short flop's request passes the RC delay of the late path, which is its skew. In lock tap 1's request trails the reference request by 155.1, 155.0 and 154.2 ps at tt, ss and ff at 800 MHz and by 207.0, 207.0 and 205.8 ps at 600 MHz, against an eighth of a period of 156.25 and 208.3 ps, and the skew is 60.3, 71.6 and 47.2 ps (CI of commit 27d9ac7, detector bench). A bench that copies the core's loads should instantiate `dll_detect` or add the same dummies, because a buffer without the sampler's pair runs about 50 ps early.

## Phase spacing under mismatch

The stage holds no duty cycle of its own in this release, so the load mismatch of each stage still moves the duty cycle along the line, and row `phase_spacing` stands in `signoff/pending`. Three attempts at a slow offset cancellation in each stage are recorded. A canceller that nulls each stage's output met the row in the mismatch bench, but every lock transient's delay slew moves the taps' duty cycles, the cancellers integrate it, and the loop's settling took a slow tail of several picoseconds, whether the bench started the reference balanced or not. A canceller that nulls only each stage's own share missed the row, because its residuals add along the line. The designs, their figures and the reasons are in the failure notes on the canceller's start in the closed loop and on the canceller that nulls its own stage's share.

The mismatch bench (`bench/mismatch.tcl`) trims each sample's line to the detector's null at 800 MHz and prints the eight adjacent spacings and the duty cycle of taps 0 to 4. It also prints the 180 degree tap's error on its rising and falling crossings against tap 0's (`static_rise_error_ps` and `static_fall_error_ps`, positive when tap 4 is late) and the larger of the two (`static_worst_error_ps`). The trim puts tap 4's falling crossing on tap 0's rising one, so the rising error carries tap 4's whole duty error. At tt the worst of 16 samples is 30.79 ps on the rising crossing, with a sigma of 11.9 ps, while the falling errors stay within 4.62 ps (`signoff sim signoff/aarphi.toml mismatch --samples 16 -j 2`, commit ba77d49). No row judges this figure yet (failure note on tap 4's duty error in the static error). To run it at the other corners, you give the corner:

```
signoff sim signoff/aarphi.toml mismatch --corner ss --samples 16 -j 2 --out build/runs/mismatch_ss
signoff sim signoff/aarphi.toml mismatch --corner ff --samples 16 -j 2 --out build/runs/mismatch_ff
```

## Interpolator phases

The eight phases are numbered by their delay after tap 0 in eighths of a period. Phase 0 is the inverted tap 4, which lines up with tap 0 one period later, and phase 4 is tap 4. The even mux picks phase 0, 2, 4 or 6 (inverted tap 4, tap 2, tap 4, inverted tap 2) by `sel_even`, and the odd mux picks phase 1, 3, 5 or 7 (tap 1, tap 3, inverted tap 1, inverted tap 3) by `sel_odd`. Each asserted `weight` bit steers one of eight unit currents to the odd mux.

Code c selects phase k = c / 8 and weight s = c mod 8. For even k the even mux carries phase k at 8 - s units and the odd mux phase k + 1 at s units. For odd k the odd mux carries phase k at 8 - s units and the even mux phase k + 1 at s units. Code 32 is tap 4 alone.

## Headroom

Every device that must stay saturated (tails, folds, mirrors and current sources) should keep at least 50 mV of Vds - Vdsat at 1.71 V, at -40 and 125 C, at tt, ss and ff. The figures below come from scratch operating points on the schematic, read from the BSIM4 `vds` and `vdsat` of each device. For the pump's clamp buffer `vctl` is swept from `vlo` to `vhi` of `dl_bias` at each case (0.38 to 0.82 V at tt, -40 C, up to 0.49 to 0.90 V at ff, 125 C). For the converter both inputs sit at the common mode that a tap buffer gives them, with `mid` held at `vdd/2`.

| Block and devices | Smallest Vds - Vdsat before (mV) | After (mV) | Case of the smallest after | Circuits before and after |
|---|---|---|---|---|
| `cp` buffer tail `xbuft` | -305 | 80 | ss, -40 C, `vctl` at `vhi` | 6004210, 61a9f80 |
| `cp` buffer fold sources `xbufna`, `xbufnb` | -176 | 79 | ff, 125 C | same |
| `cp` buffer bias `xbufbias` | -81 | 636 | ss, -40 C | same |
| `cp` buffer top mirror and cascodes `xbufpa`, `xbufpb`, `xbufqa`, `xbufqb` | -155 | 111 | ff, 125 C | same |
| `cp` buffer n cascodes `xbufca`, `xbufcb` | 122 | 84 | ss, 125 C, `vctl` at `vlo` | same |
| `cp` buffer's own bias branches | | 180 | ff, 125 C | 61a9f80 |
| `c2c` input pair `xinp`, `xinn` | -24 | 59 | ss, -40 C | 6004210, 838d84b |
| `c2c` tail `xtail` | 135 | 144 | ss, 125 C | same |
| `c2c` loads and mirrors | 340 | 383 | ff, 125 C | same |

Over the same sweep the buffer's `copy` follows `vctl` within 0.44 mV, against 10.2 mV before. The pump's own source and sink mirrors are not yet met at their current peaks, as the failure note on the pump's mirror headroom describes.

The headroom bench (`make headroom`) reads the same margins for every block at once, with `vctl` swept over the window at the corner and at 1.71 V at -40 and 125 C. On the buffer above it found the output cascode `xbufcb` at 33.0 mV at ss, -40 C with `copy` at `vlo`, which the scratch sweep had missed, and its gate resistor `xbufrc` was shortened from 11 to 9.5 um, which leaves `xbufcb` 61.5 mV and the fold sources 57.2 mV at ff, 125 C (`signoff sim signoff/aarphi.toml headroom --corner tt,ss,ff`, commit 32d5138, schematic). Over every block the smallest margin is then 65.2 mV at tt, 56.9 mV at ss (the line stage's switch pair at `vhi`, 125 C) and 57.2 mV at ff (commit ae52518).

## Conventions in the netlists

Every MOSFET carries `ad as pd ps`. For a device of width W without fingers that is ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um. Every long net of a block that is not drawn carries its estimated wire load as a capacitor named `cw_NET`. The drawn line stage and bias carry none, because their extraction holds their wiring, and their parents keep the estimates of the wires between blocks. No B, E, F, G or H source, ideal switch or XSPICE element stands in a block.
