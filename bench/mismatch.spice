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

* converter loads, wires and the inputs of the divider and the tap flops
cw_ref_clk ref_clk 0 30f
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

* canceller state at the start of every run
* The bench starts each stage's canceller balanced, lets it settle, and then starts
* the trim and the measured run from the settled state.
.param c_hold_0={vdd-0.55} c_hold_1={vdd-0.55} c_hold_2={vdd-0.55} c_hold_3={vdd-0.55} c_hold_4={vdd-0.55} c_hold_5={vdd-0.55}
.param c_avgp_0={vdd-0.25} c_avgp_1={vdd-0.25} c_avgp_2={vdd-0.25} c_avgp_3={vdd-0.25} c_avgp_4={vdd-0.25} c_avgp_5={vdd-0.25}
.param c_avgn_0={vdd-0.25} c_avgn_1={vdd-0.25} c_avgn_2={vdd-0.25} c_avgn_3={vdd-0.25} c_avgn_4={vdd-0.25} c_avgn_5={vdd-0.25}
.param c_avg_midp_0={vdd-0.25} c_avg_midp_1={vdd-0.25} c_avg_midp_2={vdd-0.25} c_avg_midp_3={vdd-0.25} c_avg_midp_4={vdd-0.25} c_avg_midp_5={vdd-0.25}
.param c_avg_midn_0={vdd-0.25} c_avg_midn_1={vdd-0.25} c_avg_midn_2={vdd-0.25} c_avg_midn_3={vdd-0.25} c_avg_midn_4={vdd-0.25} c_avg_midn_5={vdd-0.25}
.ic v(xline.xs0.hold)={c_hold_0} v(xline.xs0.avgp)={c_avgp_0} v(xline.xs0.avgn)={c_avgn_0} v(xline.xs0.avg_midp)={c_avg_midp_0} v(xline.xs0.avg_midn)={c_avg_midn_0}
.ic v(xline.xs1.hold)={c_hold_1} v(xline.xs1.avgp)={c_avgp_1} v(xline.xs1.avgn)={c_avgn_1} v(xline.xs1.avg_midp)={c_avg_midp_1} v(xline.xs1.avg_midn)={c_avg_midn_1}
.ic v(xline.xs2.hold)={c_hold_2} v(xline.xs2.avgp)={c_avgp_2} v(xline.xs2.avgn)={c_avgn_2} v(xline.xs2.avg_midp)={c_avg_midp_2} v(xline.xs2.avg_midn)={c_avg_midn_2}
.ic v(xline.xs3.hold)={c_hold_3} v(xline.xs3.avgp)={c_avgp_3} v(xline.xs3.avgn)={c_avgn_3} v(xline.xs3.avg_midp)={c_avg_midp_3} v(xline.xs3.avg_midn)={c_avg_midn_3}
.ic v(xline.xs4.hold)={c_hold_4} v(xline.xs4.avgp)={c_avgp_4} v(xline.xs4.avgn)={c_avgn_4} v(xline.xs4.avg_midp)={c_avg_midp_4} v(xline.xs4.avg_midn)={c_avg_midn_4}
.ic v(xline.xdummy.hold)={c_hold_5} v(xline.xdummy.avgp)={c_avgp_5} v(xline.xdummy.avgn)={c_avgn_5} v(xline.xdummy.avg_midp)={c_avg_midp_5} v(xline.xdummy.avg_midn)={c_avg_midn_5}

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

* how far each canceller's hold moved from its start by the last measured cycle
let from = (first+2)*period
let to = (first+3)*period
let moved = 0
meas tran held avg v(xline.xs0.hold) from=$&from to=$&to
let hold = v(xline.xs0.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xs0_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
meas tran held avg v(xline.xs1.hold) from=$&from to=$&to
let hold = v(xline.xs1.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xs1_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
meas tran held avg v(xline.xs2.hold) from=$&from to=$&to
let hold = v(xline.xs2.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xs2_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
meas tran held avg v(xline.xs3.hold) from=$&from to=$&to
let hold = v(xline.xs3.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xs3_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
meas tran held avg v(xline.xs4.hold) from=$&from to=$&to
let hold = v(xline.xs4.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xs4_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
meas tran held avg v(xline.xdummy.hold) from=$&from to=$&to
let hold = v(xline.xdummy.hold)
let step_mv = (held-hold[0])*1000
echo "canceller_xdummy_mv = $&step_mv"
if abs(held-hold[0]) > moved
  let moved = abs(held-hold[0])
end
let moved_mv = moved*1000
echo "canceller_moved_mv = $&moved_mv"
.endc

.end
