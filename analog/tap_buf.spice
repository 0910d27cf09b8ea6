* Tap buffer

.subckt tap_buf inp inn outp outn vbn vdd vss

* input pair
* The pair's offset over the tap's edge rate is the largest mismatch term of the detector path,
* but its gate loads every tap of the line. This size has about the old 6/0.2 input capacitance
* with 20 % less offset.
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; gain about 1.8
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; matches xinp

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; four reference devices, 0.2 mA

* loads
xrp vdd outp vdd sky130_fd_pr__res_high_po w=2 l=12   ; about 2.15 kohm for a 0.43 V swing, wide so the contact resistance matches
xrn vdd outn vdd sky130_fd_pr__res_high_po w=2 l=12   ; matches xrp
.ends
