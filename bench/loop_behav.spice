Behavioural closed loop for the loop gains

* loop gains
.param fin=800e6
.param kdl=500       ; line gain, ps/V
.param slope=2       ; sampler slope, mV/ps
.param gm=0.48m      ; pump transconductance
.param isat=40u      ; pump saturation current
.param cloop=3p

* The sampler slope is the slope of a tap at its crossing, which a stage sets
* as its tail current over its load capacitance.
.param vdd=1.8
.param tper={1/fin}
.param cstage=50f
.param istage={slope*1e9*cstage}
.param vs=0.02
.param vlock=0.8
.param start=-0.1
.param vpreset={vlock+start*tper/(kdl*1e-12)}
.param cycles=200

.csparam tper={tper}
.csparam cycles={cycles}
.csparam gm={gm}
.csparam isat={isat}
.csparam slope={slope}

.include ref_source.spice

* supply and reference
vdd vdd 0 {vdd}
xsrc refp refn vdd ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
crefp refp 0 20f
crefn refn 0 20f

* Each line node carries a differential voltage. A stage whose output settles
* for only a half period before the next edge crosses zero after
* RC ln(1 + tanh(T/4RC)), so two Newton steps find the RC of the wanted stage
* delay, which keeps the line gain at kdl. The load is tabulated against vctl
* because the nested functions are too slow inside a B source.
.func stage(v) {max(tper/40, (tper/2+kdl*1e-12*(v-vlock))/4)}
.func crossing(x) {x*ln(1+tanh(tper/(4*x)))}
.func growth(x) {ln(1+tanh(tper/(4*x)))-tper/(4*x)*(1-tanh(tper/(4*x))**2)/(1+tanh(tper/(4*x)))}
.func newton(x, d) {x-(crossing(x)-d)/growth(x)}
.func rload(v) {newton(newton(stage(v)/0.64, stage(v)), stage(v))/cstage}
bload rline 0 v=pwl(v(vctl),
+ 0.40, {rload(0.40)},
+ 0.45, {rload(0.45)},
+ 0.50, {rload(0.50)},
+ 0.55, {rload(0.55)},
+ 0.60, {rload(0.60)},
+ 0.65, {rload(0.65)},
+ 0.70, {rload(0.70)},
+ 0.75, {rload(0.75)},
+ 0.80, {rload(0.80)},
+ 0.85, {rload(0.85)},
+ 0.90, {rload(0.90)},
+ 0.95, {rload(0.95)},
+ 1.00, {rload(1.00)})

* line stages, S0 giving tap 0 and S1 to S4 the line proper
b0 0 d0 i=istage*tanh((v(refp)-v(refn))/vs)
br0 d0 0 i=v(d0)/v(rline)
c0 d0 0 {cstage}
b1 0 d1 i=istage*tanh(v(d0)/vs)
br1 d1 0 i=v(d1)/v(rline)
c1 d1 0 {cstage}
b2 0 d2 i=istage*tanh(v(d1)/vs)
br2 d2 0 i=v(d2)/v(rline)
c2 d2 0 {cstage}
b3 0 d3 i=istage*tanh(v(d2)/vs)
br3 d3 0 i=v(d3)/v(rline)
c3 d3 0 {cstage}
b4 0 d4 i=istage*tanh(v(d3)/vs)
br4 d4 0 i=v(d4)/v(rline)
c4 d4 0 {cstage}

* converted reference
bclk clkraw 0 v=vdd*0.5*(1+tanh(v(d0)/0.02))
rclk clkraw clk 1k
cclk clk 0 10f
btrack track 0 v=vdd-v(clk)

* dual sampler, tracking while the clock is low
.model swtrack sw vt={vdd/2} vh=0 ron=200 roff=1e12
bref tapref 0 v=v(d0)
bfb tapfb 0 v=-v(d4)
sref tapref href track 0 swtrack
sfb tapfb hfb track 0 swtrack
chref href 0 20f
chfb hfb 0 20f

* pump gated by the hold phase
bpump vdd vctl i=v(release)*0.5*(1+tanh((v(clk)-vdd/2)/0.05))*isat*tanh(gm*(v(hfb)-v(href))/isat)

cloop vctl vdd {cloop}

* Keep the pump off for the first two cycles, while the stage outputs leave
* their DC levels, so that the loop starts from the preset error.
vrelease release 0 pwl(0 0 {2.3*tper} 0 {2.3*tper+20p} 1)

* Hold vctl at the preset through the operating point, and start the load
* away from zero, which would divide by zero in the first iteration.
.ic v(vctl)={vpreset}
.nodeset v(rline)={rload(vpreset)}
.options method=trap reltol=1e-4
.tran {tper/200} {cycles*tper} 0 {tper/200}

.control
set num_threads=1
run

* Collect one phase error a cycle, skipping the first two cycles, whose stage
* outputs start from a full DC swing. The delay is measured from trigger to
* target because meas rounds an absolute time to 0.1 ps late in the run.
let count = cycles - 4
let tref = vector(count)
let error = vector(count)
let vc = vector(count)
let held = vector(count)
let hd = v(hfb) - v(href)
let k = 0
while k < count
  let edge = k + 3
  let t0 = -1
  meas tran t0 when v(d0)=0 rise=$&edge
  if t0 < 0
    echo "loop_behav: tap 0 has no rising edge $&edge"
    quit 1
  end
  let delay = -1
  meas tran delay trig v(d0) val=0 rise=$&edge targ v(d4) val=0 rise=1 td=$&t0
  if delay < 0
    echo "loop_behav: tap 4 has no rising edge after $&t0"
    quit 1
  end
  let mid = t0 + tper/4
  let vnow = -1
  let hnow = 1e3
  meas tran vnow find v(vctl) at=$&t0
  meas tran hnow find hd at=$&mid
  if vnow < 0 | hnow > 1e2
    echo "loop_behav: no vctl or held value in cycle $&edge"
    quit 1
  end
  let tref[k] = t0
  let error[k] = delay - tper/2
  let vc[k] = vnow
  let held[k] = hnow
  let k = k + 1
end

* take the final values over the last ten cycles
let floor = 0.5e-12
let final = mean(error[count-10,count-1])
let vfinal = mean(vc[count-10,count-1])
let left = error - final
if vecmax(abs(left[count-10,count-1])) > floor
  echo "loop_behav: the error still moves in the last ten cycles"
  quit 1
end

* The pump leaves its linear range near isat/gm of held voltage, so the fit
* starts at a quarter of that and stops at the floor.
let ceiling = 0.25*isat/(gm*slope*1e9)
let first = -1
let last = -1
let k = 0
while k < count
  if first < 0
    if abs(left[k]) <= ceiling
      let first = k
    end
  end
  if first >= 0
    if last < 0
      if abs(left[k]) <= floor
        let last = k
      end
    end
  end
  let k = k + 1
end
if first < 0
  echo "loop_behav: the error never falls below the fit ceiling"
  quit 1
end
if last < first + 4
  echo "loop_behav: too few cycles between the ceiling and the floor"
  quit 1
end

* fit e(k+1) = (1 - a) e(k) and the gains over the same cycles
let cross = 0
let square = 0
let pump = 0
let sampled = 0
let moved = 0
let swept = 0
let k = first
while k < last - 1
  let cross = cross + left[k]*left[k+1]
  let square = square + left[k]*left[k]
  let pump = pump - left[k]*(vc[k+1]-vc[k])
  let sampled = sampled - left[k]*held[k]
  let moved = moved + (left[k+1]-left[k])*(vc[k+1]-vc[k])
  let swept = swept + (vc[k+1]-vc[k])*(vc[k+1]-vc[k])
  let k = k + 1
end
let a = 1 - cross/square
let step_mv_ps = 1e-9*pump/square
let slope_mv_ps = 1e-9*sampled/square
let kdl_ps_v = 1e12*moved/swept
let predicted = kdl_ps_v*step_mv_ps*1e-3
let needed = step_mv_ps*0.1/a
let gm_target = 1e3*gm*0.1/a

* find the last cycle outside 10% of the initial step
let band = 0.1*abs(left[0])
let outside = -1
let k = 0
while k < count
  if abs(left[k]) > band
    let outside = k
  end
  let k = k + 1
end
if outside > count - 12
  echo "loop_behav: the error has not settled"
  quit 1
end
let e0 = abs(left[outside])
let e1 = abs(left[outside+1])
let entry = tref[outside] + (e0 - band)/(e0 - e1)*(tref[outside+1] - tref[outside])
let settling = 1e9*(entry - tref[0])
let start_ps = 1e12*error[0]
let static_ps = 1e12*abs(final)

* check the loop against the product of its gains
if abs(predicted/a - 1) > 0.05
  echo "loop_behav: the fitted correction differs from line gain times pump step"
  quit 1
end
echo "loop_behav: a = 0.1 needs $&needed mV per cycle per ps of error"

echo "start_error_ps = $&start_ps"
echo "line_gain_ps_per_v = $&kdl_ps_v"
echo "sampler_slope_mv_per_ps = $&slope_mv_ps"
echo "pump_step_mv_per_ps = $&step_mv_ps"
echo "correction_per_cycle = $&a"
echo "correction_predicted = $&predicted"
echo "step_for_tenth_mv_per_ps = $&needed"
echo "gm_for_tenth_ms = $&gm_target"
echo "settling_ns = $&settling"
echo "static_error_ps = $&static_ps"
.endc
.end
