Line stage delay in the fastest and slowest bands

* kit and block for a run on its own
* A bench run puts the corner's header and netlist in place of these lines.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../analog/dl_stage.spice
.include ref_source.spice

* run settings
* iref is the current of dl_bias's reference diode xref at the corner, 101.9 uA at tt, read
* from the operating point of the dl_bias schematic. settle and cycles count reference periods.
.param iref=101.9u settle=8 cycles=6 steps=200
.param fin=800e6 vsg=1.25 band=0
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)}

* supplies, the stage under test on its own meter
vsupply vdd 0 {vdd}
vstage_meter vdd vdd_stage 0

* PMOS load gates a fixed voltage below vdd, band bits
vctl_source vdd vctl {vsg}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}

* tail bias
* A plain mirror stands in for dl_bias, whose reference diode it copies: two 2/0.5 um devices
* fed the reference current that dl_bias gives at the corner.
ireference vdd vbn {iref}
xreference vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn 0 40f

* tap load as the line presents it
* The next stage's input comes from its own dl_stage. The tap buffer and the interpolator are not
* cells of this bench, so their inputs are kit transistors of the same sizes wired as in
* analog/tap_buf.spice (pair, tail and resistor loads) and analog/pi.spice (one 4/0.15 um pair
* for two 2/0.15 um mux pairs, its drains on cascodes as on the dummy pair of tap 0).
.subckt tap_load inp inn vbn vdd vss
xbuf_inp buf_n inp buf_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuf_inn buf_p inn buf_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbuf_tail buf_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_rp vdd buf_p vdd sky130_fd_pr__res_high_po w=2 l=12
xbuf_rn vdd buf_n vdd sky130_fd_pr__res_high_po w=2 l=12
cbuf_p buf_p vss 20f   ; buffer wire of the line and the 10 fF converter or sampler input of the line bench
cbuf_n buf_n vss 20f
xpi_inp pi_drain_p inp pi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_inn pi_drain_n inn pi_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_tail pi_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_pass_p vdd vss pi_drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_swap_p vdd vss pi_drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_dump_p vdd vdd pi_drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_pass_n vdd vss pi_drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_swap_n vdd vss pi_drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi_dump_n vdd vdd pi_drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_p inp vss 10f   ; tap wire of analog/top/dl_line.spice
cw_n inn vss 10f
.ends

* reference into two driver stages
* Driven straight from the source, the driver passes on edges that are not yet a stage's own,
* and the stage under test read 1.7 ps slower than a stage inside the line at tt. A second
* driver, as tap 1 to tap 2 of the line sees it, brings that within 0.7 ps.
xsource ref_p ref_n vdd ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xfirst ref_p ref_n first_p first_n vctl band0 band1 band2 vbn vdd 0 dl_stage
xload_first first_p first_n vbn vdd 0 tap_load
xdrive first_p first_n in_p in_n vctl band0 band1 band2 vbn vdd 0 dl_stage
xload_in in_p in_n vbn vdd 0 tap_load

* stage under test, loaded by the next stage and its tap
xdut in_p in_n out_p out_n vctl band0 band1 band2 vbn vdd_stage 0 dl_stage
xload_out out_p out_n vbn vdd 0 tap_load
xnext out_p out_n next_p next_n vctl band0 band1 band2 vbn vdd 0 dl_stage
xload_next next_p next_n vbn vdd 0 tap_load

.options method=trap
.csparam settle={settle}
.csparam cycles={cycles}
.csparam steps={steps}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* fastest band at 800 MHz, then slowest band at 600 MHz
foreach point 0 1
  if $point = 0
    set name = fast
    set freq = 800e6
    alterparam band = 0
    alterparam vsg = 1.25
  else
    set name = slow
    set freq = 600e6
    alterparam band = 7
    alterparam vsg = 0.9
  end
  alterparam fin = $freq
  reset
  let period = 1/$freq
  let step = period/steps
  let stop = (settle+cycles+1)*period
  tran $&step $&stop
  let din = v(in_p)-v(in_n)
  let dout = v(out_p)-v(out_n)
  wrdata {$name}_wave.txt din dout

  * both edges of each settled cycle
  let total = 0
  let k = 0
  while k < cycles
    let start = (settle+k)*period
    meas tran rise_in when din=0 rise=1 td=$&start
    meas tran rise_out when dout=0 rise=1 td=$&rise_in
    meas tran fall_in when din=0 fall=1 td=$&start
    meas tran fall_out when dout=0 fall=1 td=$&fall_in
    let total = total+rise_out-rise_in+fall_out-fall_in
    let k = k+1
  end
  let delay_ps = total/(2*cycles)*1e12
  let settled = settle*period
  meas tran current avg i(vstage_meter) from=$&settled to=$&stop
  meas tran top max v(out_p) from=$&settled to=$&stop
  meas tran bottom min v(out_p) from=$&settled to=$&stop
  let swing_mv = (top-bottom)*1e3
  let current_ma = current*1e3
  echo "{$name}_delay_ps = $&delay_ps"
  echo "{$name}_swing_mv = $&swing_mv"
  echo "{$name}_current_ma = $&current_ma"
end
.endc

.end
