* Dual sampler

.subckt spd ref_p ref_n fb_p fb_n clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd vss

* reference delay
* Any delay difference between the two paths is a static phase error of the loop, so the input
* pairs and tails are sized for matching rather than speed. The loads are resistors alone,
* because their delay follows the converter over the corners better than triode loads do.
xtailr1 tailr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 130 uA, long so the paths' currents and delays match
xinr1p r1_n ref_p tailr1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; 6 um2, about 2 mV of pair offset against a 2.4 mV/ps input edge
xinr1n r1_p ref_n tailr1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr1p
xloadr1p vdd r1_p vss sky130_fd_pr__res_high_po w=1.5 l=13   ; about 3.1 kohm for a 0.4 V swing, wide so the contact resistance matches
xloadr1n vdd r1_n vss sky130_fd_pr__res_high_po w=1.5 l=13   ; matches xloadr1p
xtailr2 tailr2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xtailr1
xinr2p r2_n r1_p tailr2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; 4.8 um2, as large as the first stage drives at about 3 mV/ps
xinr2n r2_p r1_n tailr2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr2p
xloadr2p vdd r2_p vss sky130_fd_pr__res_high_po w=2 l=20   ; about 3.4 kohm for a 0.45 V swing, so the held nodes stay where the p switch is strong
xloadr2n vdd r2_n vss sky130_fd_pr__res_high_po w=2 l=20   ; matches xloadr2p

* feedback delay, a copy of the reference delay
xtailf1 tailf1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xtailr1
xinf1p f1_n fb_p tailf1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr1p
xinf1n f1_p fb_n tailf1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr1n
xloadf1p vdd f1_p vss sky130_fd_pr__res_high_po w=1.5 l=13   ; matches xloadr1p
xloadf1n vdd f1_n vss sky130_fd_pr__res_high_po w=1.5 l=13   ; matches xloadr1n
xtailf2 tailf2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xtailr2
xinf2p f2_n f1_p tailf2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr2p
xinf2n f2_p f1_n tailf2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; matches xinr2n
xloadf2p vdd f2_p vss sky130_fd_pr__res_high_po w=2 l=20   ; matches xloadr2p
xloadf2n vdd f2_n vss sky130_fd_pr__res_high_po w=2 l=20   ; matches xloadr2n

* track and hold
* The switches are p devices alone. With the held nodes kept within 0.6 V of vdd they have at
* least 1.1 V of gate drive at every corner, where an n half would be off. Equal devices on all
* four nodes make the injected charge common mode for the transconductor. The switch resistance
* and the hold capacitor delay the held edge by about 40 ps, which puts the sampling edge on the
* data crossing, where a swing difference between the paths gives no held difference.
xswrp r2_p clk ref_hold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 1.5 kohm, settles the held node well inside the track phase
xholdrp ref_hold_p vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   ; about 28 fF, sets the delay and keeps the injected charge small
xswrn r2_n clk ref_hold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdrn ref_hold_n vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   ; matches xholdrp
xswfp f2_p clk fb_hold_p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdfp fb_hold_p vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   ; matches xholdrp
xswfn f2_n clk fb_hold_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matches xswrp
xholdfn fb_hold_n vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7   ; matches xholdrp

* wire loads
cw_clk clk vss 3f   ; about 30 um to four switches
cw_r1_p r1_p vss 1f   ; about 10 um to the second stage
cw_r1_n r1_n vss 1f   ; about 10 um to the second stage
cw_f1_p f1_p vss 1f   ; about 10 um to the second stage
cw_f1_n f1_n vss 1f   ; about 10 um to the second stage
cw_r2_p r2_p vss 1f   ; about 10 um to the switches
cw_r2_n r2_n vss 1f   ; about 10 um to the switches
cw_f2_p f2_p vss 1f   ; about 10 um to the switches
cw_f2_n f2_n vss 1f   ; about 10 um to the switches

.ends
