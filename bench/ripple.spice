Supply ripple at the 180 degree tap

* kit and blocks for a run on its own
* A bench run puts the corner's header and netlist in place of these lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param vdd=1.71
.include ../analog/dl_stage.spice
.include ../analog/dl_bias.spice
.include ../analog/tap_buf.spice
.include ../analog/c2c.spice
.include ../analog/spd.spice
.include ../analog/spd_dummy.spice
.include ../analog/c2c_dummy.spice
.include ../analog/cp.spice
.include ../analog/loop_cap.spice
.include ../analog/pi.spice
.include ../analog/top/dl_line.spice
.include ref_source.spice

* run settings
* ripple is peak to peak, settle and periods count reference and ripple periods
.param fin=800e6 ripple=18m fripple=50e6 on=1 settle=16 periods=1 steps=100
.param band=0 vsg=1.0038
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* DLL supply with its ripple
vdll vdd 0 dc {vdd} sin({vdd} {on*ripple/2} {fripple})

* clean supplies of the reference source and the logic
vref_supply vdd_ref 0 {vdd}
vlogic vdd_logic 0 {vdd}

* static logic levels
ven en vdd_logic 0
vctl_reset ctl_reset 0 0
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vlow low 0 0
vhigh high vdd_logic 0

* reference
xsource ref_p ref_n vdd_ref ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0

* bias, line and tap buffers
xbias vbn vlo vprobe vhi en vdd 0 dl_bias
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd 0 dl_line

* control voltage on the loop capacitor, pump held
* The pump's clock is held low, so its output stays steered to the held copy and vctl floats on the loop capacitor as it does between pump pulses.
xcap vctl vdd loop_cap
vhold_clock hold_clock 0 0
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n hold_clock vctl vprobe ctl_reset band0 band1 band2 vbn vdd 0 cp
.ic v(vctl)={vdd-vsg}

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
.csparam fin={fin}
.csparam tstep={1/(fin*steps)}
.csparam tstop={(settle+2)/fin+periods/fripple}
.csparam first={settle+1}
.csparam edges={floor(periods*fin/fripple+0.5)}

.options method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run with ripple, then without
foreach state 1 0
  set run = clean
  if $state = 1
    set run = ripple
  end
  alterparam on = $state
  reset
  tran $&tstep $&tstop
  let ref = v(ref_p)-v(ref_n)
  let tap0 = v(tap0_p)-v(tap0_n)
  let tap4 = v(tap4_p)-v(tap4_n)
  let vsg_v = v(vdd)-v(vctl)
  wrdata {$run}_wave.txt ref tap0 tap4 vsg_v

  * spread of tap 4 against the reference and against tap 0 over whole ripple periods
  foreach mark ref tap0
    let spread = 0
    foreach edge rise fall
      let low = 1
      let high = -1
      let k = 0
      while k < edges
        let count = first+k
        meas tran at_mark when $mark=0 $edge=$&count
        meas tran at_tap4 when tap4=0 $edge=1 td=$&at_mark
        let delay = at_tap4-at_mark
        if delay < low
          let low = delay
        end
        if delay > high
          let high = delay
        end
        let k = k+1
      end
      if high-low > spread
        let spread = high-low
      end
    end
    let spread_ps = spread*1e12
    set {$run}_{$mark} = "$&spread_ps"
    echo "{$run}_{$mark}_pp_ps = $&spread_ps"
  end
end

* print the added spread
let added = $ripple_ref - $clean_ref
let added_tap0 = $ripple_tap0 - $clean_tap0
echo "added_pp_ps = $&added"
echo "added_tap0_pp_ps = $&added_tap0"
.endc

.end
