* Tail bias and control window

.subckt dl_bias vbn vlo vprobe vhi en vdd vss

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; minimum inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum inverter

* threshold-referenced core, about 9.5 uA
* The gate-source voltage of xm1 across xra is the reference for the window and the tail. At about 5 uA/um it falls by 0.38 mV/K at tt, less than half as fast as the threshold.
* The diode xp1, the follower xm2 and that voltage share the supply, so xp1 runs at a low overdrive and xm2 is wide. With W/L 2 for xp1 and 4 for xm2, xm2 falls into triode at ss, -40 C and 1.71 V.
xm1 core_drain core_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 0.66 V at tt, 0.71 V at ss and -40 C
xm2 pgate core_drain core_ref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 mult=4 m=4 ad=0.87 as=0.58 pd=6.435 ps=4.29   ; follower, 80 mV above saturation at ss, -40 C, 1.71 V
xra core_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=69.3   ; about 70 kohm, 9.5 uA at tt
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.29 ps=16.29   ; mirror diode, W/L 8 for 0.86 V of source-gate voltage at ss and -40 C, long for low output conductance
xp2 core_drain pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.29 ps=16.29   ; matches xp1
xcc core_drain vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; about 200 fF, dominant pole of the core loop

* start-up
* A weak inverter senses the reference node and, while it is low, lets xsu pull the mirror gate down.
xsup start core_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; weak pull-up, about 1 uA
xsun start core_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; flips well below the 0.61 V reference of the fast hot corner
xsu pgate start start_en vss sky130_fd_pr__nfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   ; long, so the core overrides it, and wide enough to bring the core within 5 % of its current 0.2 us after en rises
xsue start_en en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; no start-up while disabled

* power-down
xoffp pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; turns every mirror off
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; turns every tail off

* window edges and probe voltage
* The edges and the probe hang from vdd on resistors that match xra, so they follow vdd and carry the reference voltage times a resistor ratio.
xp3 window_ref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.29 ps=16.29   ; copy of the core current
xm3 window_ref window_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; sink mirror diode
xm4 vlo window_ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.2 V above saturation at 1.71 V and -40 C, where vlo is 0.34 V
xr1 vdd vhi vss sky130_fd_pr__res_high_po w=0.35 l=93.5   ; 1.35 times xra, vhi about 0.88 V below vdd
xr2 vhi vprobe vss sky130_fd_pr__res_high_po w=0.35 l=36   ; 0.52 times xra
xr3 vprobe vlo vss sky130_fd_pr__res_high_po w=0.35 l=9   ; a fifth of the window above vlo, where the line is about 9 % slower, which keeps the band search clear of the temperature drift

* tail reference
xp4 vbn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 mult=30 m=30 ad=2.32 as=2.32 pd=16.29 ps=16.29   ; 30 units, 15 times xp1, about 143 uA
xref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.29 pd=4.58 ps=2.29   ; two reference devices, 102 uA at tt

* supply slope
* About 41 uA at tt that rises with vdd is taken from the reference diode, so the tails fall by about 0.57 % for each 1 % of supply from 1.71 to 1.89 V, at tt and at ss. With vctl following vdd a stage gets faster as vdd rises, mostly through its drain junctions, and the falling tail current takes part of that back in the lower half of the window and at the slow corner, where the supply ripple limit applies.
xpsl slope_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; cuts the slope branch while disabled
xrsl slope_top slope vss sky130_fd_pr__res_high_po w=0.35 l=19   ; about 20 kohm, sets the slope
xmsd slope slope vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; mirror diode
xmsub vbn slope vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1:1 copy out of the reference diode
.ends
