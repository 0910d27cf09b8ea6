Line bias start-up from a supply ramp

* kit and block for a run on its own
* A bench run puts the corner's header and netlist in place of these lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../analog/dl_bias.spice

* run settings
* The run lasts long enough for vbn to settle, and its last microsecond shows that it has.
.param ramp=1u stop=5u steps=5000 tail_share=0.5

* supply ramp from 0 V, en tied to vdd
* The DC value serves the operating point at full supply that the dead-state test compares with.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xbias vbn vlo vprobe vhi vdd vdd 0 dl_bias

* tails of the line and its tap buffers
* Six stages of 14 reference devices and five tap buffers of 4, as 104 devices of 2/0.5 um on
* vbn. Their drains follow the supply at half of it, where a stage's tail node sits (0.90 V at
* tt in the stage bench's operating point).
etail tail 0 vdd 0 {tail_share}
xtails tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=104 m=104 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn 0 40f

* window loads
* Estimated from their inputs: vlo and vhi each drive one gate of the window monitor's input
* pairs (24/0.5 um and 31.2/0.5 um low-threshold pfets), and vprobe drives the pump buffer's
* 64/0.5 um input while ctl_reset holds it, as it does at start-up. Each gate is a kit pfet with
* its source and drain at vdd, where it is inverted and shows its whole gate capacitance.
xlo_gate vdd vlo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xhi_gate vdd vhi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=31.2 l=0.5 ad=9.048 as=9.048 pd=62.98 ps=62.98
xprobe_gate vdd vprobe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
cw_vlo vlo 0 20f
cw_vprobe vprobe 0 20f
cw_vhi vhi 0 20f

.options method=trap
.csparam ramp={ramp}
.csparam stop={stop}
.csparam tstep={stop/steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at full supply
op
let vbn_op = v(vbn)
let vlo_op = v(vlo)
let vprobe_op = v(vprobe)
let vhi_op = v(vhi)
echo "bias_op $&vbn_op $&vlo_op $&vprobe_op $&vhi_op"

* ramp the supply from 0 V
tran $&tstep $&stop
wrdata bias_wave.txt v(vdd) v(vbn) v(vlo) v(vprobe) v(vhi)

* settle into 1 % of the final value
let last = length(v(vbn))-1
let final = v(vbn)[last]
let deviation = abs(v(vbn)-final)/final
meas tran settled when deviation=0.01 cross=LAST
let start_ns = (settled-$&ramp)*1e9
echo "bias_final $&final"
echo "start_ns = $&start_ns"
.endc

.end
