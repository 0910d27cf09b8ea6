# Converter duty cycle and delay

source [file join [file dirname [info script]] .. lib sim.tcl]

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set frequencies {600e6 800e6}
puts stderr "c2c: corner [dict get $corner name], vdd $vdd"

# build one deck for both frequencies
set root [file dirname [file dirname [file normalize [info script]]]]
set measures ""
foreach fin $frequencies {
    set tag [expr {round($fin / 1e6)}]
    append measures "
alterparam fin=$fin
reset
tran 1p [expr {12.0 / $fin}]
let vin = v(inp) - v(inn)
meas tran t_in when vin=0 rise=8
let t_start = t_in
meas tran t_rise when v(out)=[expr {$vdd / 2}] rise=1 td=\$&t_start
meas tran t_fall when v(out)=[expr {$vdd / 2}] fall=1 td=\$&t_start
meas tran t_next when v(out)=[expr {$vdd / 2}] rise=2 td=\$&t_start
meas tran supply avg i(vdd) from=\$&t_start to=\$&t_next
let delay = (t_rise - t_in) * 1e12
let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
let current = -supply * 1e6
echo \"delay_${tag}_ps = \$&delay\"
echo \"duty_${tag}_pct = \$&duty\"
echo \"current_${tag}_ua = \$&current\"
destroy all
"
}

set body "
.include $root/bench/ref_source.spice
.param fin=800e6

* supplies, the converter alone on vdd
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* bias from a 50 uA reference
ibias aux vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap 0 stand-in through a real tap buffer
xsrc src_p src_n aux ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xbuf src_p src_n inp inn vbn aux 0 tap_buf
xdut inp inn out vbn vdd 0 c2c

* clock load: the sampler, the divider and the pump's clock inverter
xspd inp inn inp inn out ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn aux 0 spd
* The divider starts in reset, so its dynamic nodes have a defined operating point.
vdivreset divider_reset 0 pwl(0 0 0.5n 0 0.6n {vdd})
xdivider out divider_reset clk_logic aux 0 tspc_div8
xpump_clock_n pump_clock_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpump_clock_p pump_clock_b out aux aux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_out out 0 7f

.options method=trap

.control
set num_threads=1
$measures
.endc
.end
"

# run and collect
set log [sim::run c2c [sim::deck "Converter duty cycle and delay" $body]]
set figures [sim::figures $log]
puts stderr "c2c: simulation done"

# print each frequency and the worst case
set worstDuty 50.0
set worstDelay 0.0
foreach fin $frequencies {
    set tag [expr {round($fin / 1e6)}]
    foreach name [list delay_${tag}_ps duty_${tag}_pct current_${tag}_ua] {
        if {![dict exists $figures $name]} {
            error "c2c: no figure $name in the log"
        }
        sim::report $name [dict get $figures $name] %.2f
    }
    set duty [dict get $figures duty_${tag}_pct]
    if {abs($duty - 50.0) > abs($worstDuty - 50.0)} {
        set worstDuty $duty
    }
    set worstDelay [expr {max($worstDelay, [dict get $figures delay_${tag}_ps])}]
}
sim::report duty_pct $worstDuty %.2f
sim::report delay_ps $worstDelay %.1f
