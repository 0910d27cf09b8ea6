* Delay line

.subckt dl_line ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd vss

* reference buffer and line stages
xs0 ref_p ref_n tap0_p tap0_n vctl band0 band1 band2 vbn vdd vss dl_stage
xs1 tap0_p tap0_n tap1_p tap1_n vctl band0 band1 band2 vbn vdd vss dl_stage
xs2 tap1_p tap1_n tap2_p tap2_n vctl band0 band1 band2 vbn vdd vss dl_stage
xs3 tap2_p tap2_n tap3_p tap3_n vctl band0 band1 band2 vbn vdd vss dl_stage
xs4 tap3_p tap3_n tap4_p tap4_n vctl band0 band1 band2 vbn vdd vss dl_stage

* dummy stage
* A full stage on the same band and vctl loads tap 4 exactly as the next stage loads every other tap, so the tap 3 to tap 4 spacing is not short.
xdummy tap4_p tap4_n dummy_p dummy_n vctl band0 band1 band2 vbn vdd vss dl_stage

* tap buffers
xb0 tap0_p tap0_n buf0_p buf0_n vbn vdd vss tap_buf
xb1 tap1_p tap1_n buf1_p buf1_n vbn vdd vss tap_buf
xb2 tap2_p tap2_n buf2_p buf2_n vbn vdd vss tap_buf
xb3 tap3_p tap3_n buf3_p buf3_n vbn vdd vss tap_buf
xb4 tap4_p tap4_n buf4_p buf4_n vbn vdd vss tap_buf

* tap wires, about 100 um each to the next stage, buffer and interpolator
cw_tap0_p tap0_p vss 10f
cw_tap0_n tap0_n vss 10f
cw_tap1_p tap1_p vss 10f
cw_tap1_n tap1_n vss 10f
cw_tap2_p tap2_p vss 10f
cw_tap2_n tap2_n vss 10f
cw_tap3_p tap3_p vss 10f
cw_tap3_n tap3_n vss 10f
cw_tap4_p tap4_p vss 10f
cw_tap4_n tap4_n vss 10f

* buffer wires, about 100 um each to the sampler, converters and tap flops
cw_buf0_p buf0_p vss 10f
cw_buf0_n buf0_n vss 10f
cw_buf1_p buf1_p vss 10f
cw_buf1_n buf1_n vss 10f
cw_buf2_p buf2_p vss 10f
cw_buf2_n buf2_n vss 10f
cw_buf3_p buf3_p vss 10f
cw_buf3_n buf3_n vss 10f
cw_buf4_p buf4_p vss 10f
cw_buf4_n buf4_n vss 10f

* control and bias wires along six stages
cw_vctl vctl vss 40f
cw_vbn vbn vss 40f
cw_band0 band0 vss 30f
cw_band1 band1 vss 30f
cw_band2 band2 vss 30f
.ends
