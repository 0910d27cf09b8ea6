* Tap buffer

.subckt tap_buf inp inn outp outn vbn vdd vss

* input pair
* Its gate loads every tap of the line, so it stays small. A larger pair slowed the line at ss
* until no band reached 800 MHz at the probe voltage.
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; small gate to keep the tap load low, gain about 2
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matches xinp

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; four reference devices, 0.2 mA

* loads
xrp vdd outp vdd sky130_fd_pr__res_high_po w=2 l=12   ; about 2.15 kohm for a 0.43 V swing, wide so the contact resistance matches
xrn vdd outn vdd sky130_fd_pr__res_high_po w=2 l=12   ; matches xrp
.ends
