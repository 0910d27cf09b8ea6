* Loop capacitor

.subckt loop_cap vctl vdd

* four units of 0.75 pF
xcap vctl vdd sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 mult=4 m=4   ; 3.0 pF in all, returned to vdd so vctl follows the supply

.ends
