* Loop capacitor

.subckt loop_cap vctl vdd

* six units of 0.52 pF
* Sized with the matched sampler's gain so that the highest correction of the fitted model stays
* near 0.2 a cycle, under the 40 MHz bandwidth at 800 MHz. The line's PMOS gates sit on vctl with
* their sources on vdd, so vctl still follows the supply.
xcap vctl vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=6 m=6   ; 3.2 pF in all, returned to vdd so vctl follows the supply

.ends
