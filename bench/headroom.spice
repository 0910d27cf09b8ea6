Saturation margins at the loop's bias

* kit and blocks for a run on its own
* A bench run puts the corner's header and netlist in place of these lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../analog/dl_bias.spice
.include ../analog/dl_stage.spice
.include ../analog/tap_buf.spice
.include ../analog/c2c.spice
.include ../analog/spd.spice
.include ../analog/cp.spice
.include ../analog/vctl_mon.spice
.include ../analog/pi.spice

* run settings
* swing is the held input of the first stage, step the share of the window between points
.param low_vdd=1.71 cold=-40 hot=125 swing=0.45 step=0.1
.csparam low_vdd={low_vdd}
.csparam cold={cold}
.csparam hot={hot}
.csparam step={step}

* supplies
vdd vdd 0 {vdd}

* static logic levels, pump held between pumping times and out of reset
ven en vdd 0
vlow low 0 0
vhigh high vdd 0

* bias and window
xbias vbn vlo vprobe vhi en vdd 0 dl_bias

* vctl across the window, share from vlo to vhi
vshare share 0 0
bvctl vctl 0 v = v(vlo) + v(share) * (v(vhi) - v(vlo))

* held stage and the stage that it drives, whose low output is the one measured
vheld_p held_p vdd 0
vheld_n held_n vdd {-swing}
xheld held_p held_n mid_p mid_n vctl low low low vbn vdd 0 dl_stage
xlow mid_p mid_n low_p low_n vctl low low low vbn vdd 0 dl_stage

* stage at its crossing, both inputs at the common mode of a real stage
bcommon common 0 v = (v(low_p) + v(low_n)) / 2
xcross common common cross_p cross_n vctl low low low vbn vdd 0 dl_stage

* tap buffers on the steered and on the balanced stage
xbuffer_low low_p low_n buffer_low_p buffer_low_n vbn vdd 0 tap_buf
xbuffer_cross cross_p cross_n buffer_p buffer_n vbn vdd 0 tap_buf

* converter and sampler at the tap buffer's crossing, clock low
xc2c buffer_p buffer_n clock vbn vdd 0 c2c
xspd buffer_p buffer_n buffer_p buffer_n low ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd 0 spd

* pump in its hold state, band 0, on vctl
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n low vctl vprobe low low low low vbn vdd 0 cp

* window monitor, clock low
xmon vctl vlo vhi low at_lo at_hi vdd 0 vctl_mon

* interpolator with every tap at the line's crossing, half the units on each mux
xpi cross_p cross_n cross_p cross_n cross_p cross_n cross_p cross_n cross_p cross_n
+ low high low low high high high high low low low low pi_p pi_n vbn vdd 0 pi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save two margins of the example, the line's tail and the bias core's follower
save all @m.xlow.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xlow.xtail.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbias.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* sweep the window at the corner's own supply and temperature
dc vshare 0 1 $&step
wrdata headroom_own.txt all

* sweep it again at low supply, cold and hot
* Only the supply source and the temperature change, so the corner's process and passives stay.
alter vdd = $&low_vdd
option temp = $&cold
dc vshare 0 1 $&step
wrdata headroom_cold.txt all
option temp = $&hot
dc vshare 0 1 $&step
wrdata headroom_hot.txt all
.endc

.end
