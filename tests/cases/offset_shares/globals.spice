* Test input written for the offset share tests: the lines of a kit's global parameters that
* the script reads, with made-up values.
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ;  n threshold
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02
+ sw_mm_sky130_fd_pr__res_high_po = 2.0e-02
+ sw_mm_cmim = 4.0e-03
