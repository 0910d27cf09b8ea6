Phase spacing of the trimmed line

* kit and blocks for a run on its own
* A bench run puts the corner's header and netlist in place of these lines, and
* the header of each sample brings the mismatch and its seed.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../analog/dl_stage.spice
.include ../analog/dl_bias.spice
.include ../analog/tap_buf.spice
.include ../analog/c2c.spice
.include ../analog/spd.spice
.include ../analog/spd_dummy.spice
.include ../analog/c2c_dummy.spice
.include ../analog/pi.spice
.include ../analog/top/dl_line.spice
.include ref_source.spice

* run settings
* settle counts the reference periods before the three that are measured
.param fin=800e6 settle=8 steps=100
.param band=3 vsg=1.0776
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* supplies, the reference source on its own
vdll vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}

* static logic levels
ven en vdd 0
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vlow low 0 0
vhigh high vdd 0

* reference
xsource ref_p ref_n vdd_ref ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0

* bias and line, vctl held a fixed voltage below vdd as the loop capacitor holds it
xbias vbn vlo vprobe vhi en vdd 0 dl_bias
vctl_source vdd vctl {vsg}
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd 0 dl_line

* detector and converters on the tap buffers, as in the core
xc2c_ref buf0_p buf0_n ref_clk vbn vdd 0 c2c
xspd buf0_p buf0_n buf4_n buf4_p ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd 0 spd
xc2c_t1 buf1_p buf1_n tap1_clk vbn vdd 0 c2c
xc2c_t2 buf2_p buf2_n tap2_clk vbn vdd 0 c2c
xc2c_t3 buf3_p buf3_n tap3_clk vbn vdd 0 c2c
xc2c_t4 buf4_n buf4_p tap4b_clk vbn vdd 0 c2c
xc2c_t0 buf0_p buf0_n tap0_clk vbn vdd 0 c2c
xspd_dummy1 buf1_p buf1_n 0 spd_dummy
xspd_dummy2 buf2_p buf2_n 0 spd_dummy
xspd_dummy3 buf3_p buf3_n 0 spd_dummy
xc2c_dummy1 buf1_p buf1_n 0 c2c_dummy
xc2c_dummy2 buf2_p buf2_n 0 c2c_dummy
xc2c_dummy3 buf3_p buf3_n 0 c2c_dummy
xc2c_dummy4 buf4_p buf4_n 0 c2c_dummy

* converter loads, wires and the inputs of the pump, the divider and the tap flops
cw_ref_clk ref_clk 0 30f
cw_tap0_clk tap0_clk 0 7f
cw_tap1_clk tap1_clk 0 7f
cw_tap2_clk tap2_clk 0 7f
cw_tap3_clk tap3_clk 0 7f
cw_tap4b_clk tap4b_clk 0 7f
cw_hold_ref_p ref_hold_p 0 2f
cw_hold_ref_n ref_hold_n 0 2f
cw_hold_fb_p fb_hold_p 0 2f
cw_hold_fb_n fb_hold_n 0 2f

* interpolator at code 32 on the taps, into the output converter
xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ low high low low low low low low low low low low pi_p pi_n vbn vdd 0 pi
xc2c_tx pi_p pi_n tx_cmos vbn vdd 0 c2c
cw_pi_p pi_p 0 10f
cw_pi_n pi_n 0 10f
cw_tx_cmos tx_cmos 0 10f

* run length
.csparam period={1/fin}
.csparam tstep={1/(fin*steps)}
.csparam tstop={(settle+4)/fin}
.csparam first={settle}

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the line at the present band and vsg
reset
tran $&tstep $&tstop
let tap0 = v(tap0_p)-v(tap0_n)
let tap1 = v(tap1_p)-v(tap1_n)
let tap2 = v(tap2_p)-v(tap2_n)
let tap3 = v(tap3_p)-v(tap3_n)
let tap4 = v(tap4_p)-v(tap4_n)
wrdata phases_wave.txt tap0 tap1 tap2 tap3 tap4

* average the eight spacings of three cycles, from the inverted tap 4 on
let sp1 = 0
let sp2 = 0
let sp3 = 0
let sp4 = 0
let sp5 = 0
let sp6 = 0
let sp7 = 0
let sp8 = 0
let rise_sum = 0
let fall_sum = 0
let cycle = first
while cycle < first+3
  let start = cycle*period
  meas tran p0 when tap4=0 fall=1 td=$&start
  meas tran p1 when tap1=0 rise=1 td=$&p0
  meas tran p2 when tap2=0 rise=1 td=$&p1
  meas tran p3 when tap3=0 rise=1 td=$&p2
  meas tran p4 when tap4=0 rise=1 td=$&p3
  meas tran p5 when tap1=0 fall=1 td=$&p4
  meas tran p6 when tap2=0 fall=1 td=$&p5
  meas tran p7 when tap3=0 fall=1 td=$&p6
  meas tran p8 when tap4=0 fall=1 td=$&p7
  let sp1 = sp1+p1-p0
  let sp2 = sp2+p2-p1
  let sp3 = sp3+p3-p2
  let sp4 = sp4+p4-p3
  let sp5 = sp5+p5-p4
  let sp6 = sp6+p6-p5
  let sp7 = sp7+p7-p6
  let sp8 = sp8+p8-p7
  * pair tap 0's crossings with tap 4's half a period later
  meas tran r0 when tap0=0 rise=1 td=$&start
  meas tran f0 when tap0=0 fall=1 td=$&start
  let after = r0+period/4
  meas tran r4 when tap4=0 rise=1 td=$&after
  let after = f0+period/4
  meas tran f4 when tap4=0 fall=1 td=$&after
  let rise_sum = rise_sum+r4-r0-period/2
  let fall_sum = fall_sum+f4-f0-period/2
  let cycle = cycle+1
end

* print the spacings and the largest error against an eighth of a period
let worst = 0
foreach k 1 2 3 4 5 6 7 8
  let spacing = sp{$k}/3
  let spacing_ps = spacing*1e12
  echo "spacing_{$k}_ps = $&spacing_ps"
  if abs(spacing-period/8) > worst
    let worst = abs(spacing-period/8)
  end
end
let worst_ps = worst*1e12
echo "spacing_error_ps = $&worst_ps"

* print the 180 degree tap's error on each crossing, late positive
let rise_ps = rise_sum/3*1e12
let fall_ps = fall_sum/3*1e12
echo "static_rise_error_ps = $&rise_ps"
echo "static_fall_error_ps = $&fall_ps"
.endc

.end
