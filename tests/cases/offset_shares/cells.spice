* Test input written for the offset share tests: two small blocks in the netlist's form.
.subckt tap_buf inp inn outp outn vbn vdd vss
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp vdd outp vdd sky130_fd_pr__res_high_po w=2 l=8
.ends tap_buf
.subckt cp a b vdd vss
xdiodex x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_a a vss 2f
.ends
