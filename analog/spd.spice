* Dual sampler

.subckt spd ref_p ref_n fb_p fb_n clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd vss

* reference delay
* Both inputs are delayed by about one converter delay, so that they cross near the sampling
* edge and the gain at lock does not fall with the clock delay. Each load is a triode p device
* in parallel with a resistor, so that the delay follows the converter whether the resistor
* corner moves with the transistor corner or against it.
xtailr1 tailr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; one reference device, 50 uA
xinr1p r1_n ref_p tailr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; small gate, switches fully on a 0.4 V swing
xinr1n r1_p ref_n tailr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinr1p
xploadr1p r1_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; triode load, about half the current
xploadr1n r1_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches xploadr1p
xloadr1p vdd r1_p vss sky130_fd_pr__res_high_po w=0.35 l=14   ; parallel resistor, about 0.4 V swing in all
xloadr1n vdd r1_n vss sky130_fd_pr__res_high_po w=0.35 l=14   ; matches xloadr1p
xcapr1p vss r1_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; gate capacitor, trims the path delay to the converter delay
xcapr1n vss r1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xcapr1p
xtailr2 tailr2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; two reference devices, 100 uA
xinr2p r2_n r1_p tailr2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; wide for gain, which sets the sampler's mV per ps on the lower swing
xinr2n r2_p r1_n tailr2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinr2p
xploadr2p r2_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; triode load, as in the first stage
xploadr2n r2_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xploadr2p
xloadr2p vdd r2_p vss sky130_fd_pr__res_high_po w=0.35 l=9   ; parallel resistor, about 0.45 V swing in all, so the held nodes stay where the p switch is strong
xloadr2n vdd r2_n vss sky130_fd_pr__res_high_po w=0.35 l=9   ; matches xloadr2p

* feedback delay, a copy of the reference delay
xtailf1 tailf1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailr1
xinf1p f1_n fb_p tailf1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinr1p
xinf1n f1_p fb_n tailf1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xinr1n
xploadf1p f1_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches xploadr1p
xploadf1n f1_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches xploadr1n
xloadf1p vdd f1_p vss sky130_fd_pr__res_high_po w=0.35 l=14   ; matches xloadr1p
xloadf1n vdd f1_n vss sky130_fd_pr__res_high_po w=0.35 l=14   ; matches xloadr1n
xcapf1p vss f1_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xcapr1p
xcapf1n vss f1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; matches xcapr1n
xtailf2 tailf2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xtailr2
xinf2p f2_n f1_p tailf2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinr2p
xinf2n f2_p f1_n tailf2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xinr2n
xploadf2p f2_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xploadr2p
xploadf2n f2_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; matches xploadr2n
xloadf2p vdd f2_p vss sky130_fd_pr__res_high_po w=0.35 l=9   ; matches xloadr2p
xloadf2n vdd f2_n vss sky130_fd_pr__res_high_po w=0.35 l=9   ; matches xloadr2n

* track and hold
* The switches are p devices alone. With the held nodes kept within 0.5 V of vdd they have at
* least 1.2 V of gate drive at every corner, where an n half would be off. Equal devices on all
* four nodes make the injected charge common mode for the transconductor.
xswrp r2_p clk ref_hold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 3 kohm at the low level at ss and -40 C, tracks in about 100 ps
xholdrp ref_hold_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; small, the pump input gate holds most of the charge
xswrn r2_n clk ref_hold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdrn ref_hold_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; matches xholdrp
xswfp f2_p clk fb_hold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdfp fb_hold_p vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; matches xholdrp
xswfn f2_n clk fb_hold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdfn fb_hold_n vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1   ; matches xholdrp

* wire loads
cw_clk clk vss 3f   ; about 30 um to four switches
cw_r2_p r2_p vss 1f   ; about 10 um to the switches
cw_r2_n r2_n vss 1f   ; about 10 um to the switches
cw_f2_p f2_p vss 1f   ; about 10 um to the switches
cw_f2_n f2_n vss 1f   ; about 10 um to the switches

.ends
