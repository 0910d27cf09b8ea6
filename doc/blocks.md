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

## Conventions in the netlists

Every MOSFET carries `ad as pd ps`. For a device of width W without fingers that is ad = as = 0.29 W and pd = ps = 2 (W + 0.29), in um. Every long net carries its estimated wire load as a capacitor named `cw_NET`. No B, E, F, G or H source, ideal switch or XSPICE element stands in a block.
