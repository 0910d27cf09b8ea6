* DLL analog core

.subckt dll_core ref_p ref_n en ctl_reset band0 band1 band2
+ sel_even0 sel_even1 sel_odd0 sel_odd1
+ weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7
+ rst_n tx_clk clk_logic harm0 harm1 harm2 short at_lo at_hi vctl vlo vhi vdd vss

* bias and window
xbias vbn vlo vprobe vhi en vdd vss dl_bias

* line and tap buffers
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd vss dl_line

* sampler, reference clock and tap flops
xdetect buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n harm0 harm1 harm2 short vbn vdd vss dll_detect

* pump and loop capacitor
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n ref_clk vctl vprobe ctl_reset band0 band1 band2 vbn vdd vss cp
xcap vctl vdd loop_cap

* window monitor
xmon vctl vlo vhi clk_logic at_lo at_hi vdd vss vctl_mon

* interpolator and output buffer
xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ sel_even0 sel_even1 sel_odd0 sel_odd1
+ weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7
+ pi_p pi_n vbn vdd vss pi
xc2c_tx pi_p pi_n tx_cmos vbn vdd vss c2c
xdrv tx_cmos tx_clk vdd vss tx_drv

* logic clock
xdiv ref_clk rst_n clk_logic vdd vss tspc_div8

* wires between blocks
cw_pi_p pi_p vss 10f
cw_pi_n pi_n vss 10f
cw_tx_cmos tx_cmos vss 5f
cw_clk_logic clk_logic vss 20f
cw_vlo vlo vss 20f
cw_vprobe vprobe vss 20f
cw_vhi vhi vss 20f
.ends
