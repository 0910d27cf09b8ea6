Timing offset of the detector path

* kit and blocks for a run on its own
* A bench run puts the corner's header, with mismatch switched on and a seed,
* and the netlist in place of these lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../analog/dl_bias.spice
.include ../analog/tap_buf.spice
.include ../analog/c2c.spice
.include ../analog/c2c_dummy.spice
.include ../analog/spd.spice
.include ../analog/cp.spice
.include ref_source.spice

* run settings
* shift delays tap 4 past half a period, settle and cycles count reference periods
.param fin=800e6 shift=0 step=10p settle=8 cycles=4 steps=100
.param band=3 vsg=1.1
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* supplies, the tap sources on their own
vdll vdd 0 {vdd}
vtap_supply vdd_tap 0 {vdd}

* static logic levels
ven en vdd 0
vctl_reset ctl_reset 0 0
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}

* bias and window
xbias vbn vlo vprobe vhi en vdd 0 dl_bias

* tap 0 and tap 4 from bench sources
* The 350 ps ramps through 500 ohm give the 20 to 80 % rise of about 270 ps that the line's taps have at 800 MHz.
xtap0 tap0_p tap0_n vdd_tap ref_source fin={fin} swing=0.4 edge=350p duty=0.5 delay=0
xtap4 tap4_p tap4_n vdd_tap ref_source fin={fin} swing=0.4 edge=350p duty=0.5 delay={0.5/fin+shift}
cw_tap0_p tap0_p 0 10f
cw_tap0_n tap0_n 0 10f
cw_tap4_p tap4_p 0 10f
cw_tap4_n tap4_n 0 10f

* tap buffers with their loads as in the core
xb0 tap0_p tap0_n buf0_p buf0_n vbn vdd 0 tap_buf
xb4 tap4_p tap4_n buf4_p buf4_n vbn vdd 0 tap_buf
cw_buf0_p buf0_p 0 10f
cw_buf0_n buf0_n 0 10f
cw_buf4_p buf4_p 0 10f
cw_buf4_n buf4_n 0 10f
xc2c_ref buf0_p buf0_n ref_clk vbn vdd 0 c2c
xc2c_t4 buf4_n buf4_p tap4b_clk vbn vdd 0 c2c
xc2c_t0 buf0_p buf0_n tap0_clk vbn vdd 0 c2c
xc2c_dummy4 buf4_p buf4_n 0 c2c_dummy
cw_ref_clk ref_clk 0 30f
cw_tap4b_clk tap4b_clk 0 7f
cw_tap0_clk tap0_clk 0 7f

* sampler and pump, vctl held in the window as the loop capacitor holds it
xspd buf0_p buf0_n buf4_n buf4_p ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn vdd 0 spd
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n ref_clk vctl vprobe ctl_reset band0 band1 band2 vbn vdd 0 cp
cw_hold_ref_p ref_hold_p 0 2f
cw_hold_ref_n ref_hold_n 0 2f
cw_hold_fb_p fb_hold_p 0 2f
cw_hold_fb_n fb_hold_n 0 2f
vctl_source vdd vctl {vsg}

* run length
.csparam step={step}
.csparam tstep={1/(fin*steps)}
.csparam tstop={(settle+cycles)/fin}
.csparam tstart={settle/fin}
.csparam cycles={cycles}

.options method=trap klu

.control
set num_threads=1

* charge into vctl per cycle with tap 4 on time, then on the side where a
* charge that rises with the shift crosses zero, and on the other side only
* when the first two do not bracket the zero
set sides = 1
let shift = 0
alterparam shift = $&shift
reset
tran $&tstep $&tstop
meas tran charge integ i(vctl_source) from=$&tstart to=$&tstop
let charge_fc = charge/cycles*1e15
echo "offset_point 0 $&charge_fc"
set charge_1 = "$&charge_fc"
set first = 2
set second = 0
if $charge_1 > 0
  set first = 0
  set second = 2
end
foreach side $first $second
  let shift = ($side - 1)*step
  alterparam shift = $&shift
  reset
  tran $&tstep $&tstop
  meas tran charge integ i(vctl_source) from=$&tstart to=$&tstop
  let charge_fc = charge/cycles*1e15
  let shift_ps = shift*1e12
  echo "offset_point $&shift_ps $&charge_fc"
  set charge_{$side} = "$&charge_fc"
  set sides = {$sides}{$side}
  if $charge_1 * $&charge_fc <= 0
    break
  end
end

* interpolate the shift of zero charge, between two points where they bracket it
let span = step*1e12
set middle = $charge_1
if $sides = 10
  set low = $charge_0
  let offset = -span - $low * span/($middle - $low)
end
if $sides = 12
  set high = $charge_2
  let offset = -$middle * span/($high - $middle)
end
if $sides > 99
  set low = $charge_0
  set high = $charge_2
  if $low * $middle <= 0
    let offset = -span - $low * span/($middle - $low)
  else
    if $middle * $high <= 0
      let offset = -$middle * span/($high - $middle)
    else
      if abs($low) < abs($high)
        let offset = -span - $low * span/($middle - $low)
      else
        let offset = -$middle * span/($high - $middle)
      end
    end
  end
end
set offset = "$&offset"
set span = "$&span"

* refine an offset beyond the points with a fourth run at it
if abs($offset) > $span
  let shift = $offset * 1e-12
  alterparam shift = $&shift
  reset
  tran $&tstep $&tstop
  meas tran charge integ i(vctl_source) from=$&tstart to=$&tstop
  let charge_fc = charge/cycles*1e15
  echo "offset_point $offset $&charge_fc"
  set near = $high
  set edge = $span
  if $offset < 0
    set near = $low
    set edge = -$span
  end
  let offset = $offset - charge_fc*($edge - $offset)/($near - charge_fc)
  set offset = "$&offset"
end
echo "offset_ps = $offset"
.endc

.end
