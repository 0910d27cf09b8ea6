* Detectors on the tap buffers

.subckt dll_detect buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n harm0 harm1 harm2 short vbn vdd vss

* reference clock
xc2c_ref buf0_p buf0_n ref_clk vbn vdd vss c2c

* sampler
* The sampler's feedback input is tap 4 inverted, so its p side takes tap 4's n side.
xspd buf0_p buf0_n buf4_n buf4_p ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd vss spd

* tap flop converters
* The flops take the reference from a converter of their own, so that the reference and every tap
* reach them through equal paths. Tap 4's converter takes its inputs swapped, so the short flop
* compares two converter rising edges.
xc2c_t0 buf0_p buf0_n tap0_clk vbn vdd vss c2c
xc2c_t1 buf1_p buf1_n tap1_clk vbn vdd vss c2c
xc2c_t2 buf2_p buf2_n tap2_clk vbn vdd vss c2c
xc2c_t3 buf3_p buf3_n tap3_clk vbn vdd vss c2c
xc2c_t4 buf4_n buf4_p tap4b_clk vbn vdd vss c2c

* tap buffer loads
* Every buffer carries the sampler's input and two converter inputs, real or dummy, as buffer 0 does.
xspd_dummy1 buf1_p buf1_n vss spd_dummy
xspd_dummy2 buf2_p buf2_n vss spd_dummy
xspd_dummy3 buf3_p buf3_n vss spd_dummy
xc2c_dummy1 buf1_p buf1_n vss c2c_dummy
xc2c_dummy2 buf2_p buf2_n vss c2c_dummy
xc2c_dummy3 buf3_p buf3_n vss c2c_dummy
xc2c_dummy4 buf4_p buf4_n vss c2c_dummy

* tap flops
xflops tap1_clk tap2_clk tap3_clk tap4b_clk tap0_clk harm0 harm1 harm2 short vdd vss tap_flops

* wires between blocks
cw_ref_clk ref_clk vss 20f
cw_hold_ref_p ref_hold_p vss 2f
cw_hold_ref_n ref_hold_n vss 2f
cw_hold_fb_p fb_hold_p vss 2f
cw_hold_fb_n fb_hold_n vss 2f
cw_tap0_clk tap0_clk vss 5f
cw_tap1_clk tap1_clk vss 5f
cw_tap2_clk tap2_clk vss 5f
cw_tap3_clk tap3_clk vss 5f
cw_tap4b_clk tap4b_clk vss 5f
.ends
