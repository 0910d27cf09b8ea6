* Two blocks of kit devices

.subckt mirror in out vdd vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58   ; continued
xsource out vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xload vdd out vss sky130_fd_pr__res_high_po w=0.35 l=10
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

.subckt buffer in out vdd vss
xtail tail in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
