* Loop capacitor

.subckt loop_cap vctl vdd

* two units of 0.52 pF
* Sized with the pump's band 0 gain for a correction of at least 0.05 a cycle at the slow hot
* corner and 800 MHz. The line's PMOS gates sit on vctl with their sources on vdd, so vctl still
* follows the supply.
xcap vctl vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=2 m=2   ; 1.05 pF in all, returned to vdd so vctl follows the supply

.ends
