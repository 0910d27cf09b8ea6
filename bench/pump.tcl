# Charge pump gain, compliance, clamp and window monitor

source [file join [file dirname [info script]] .. lib sim.tcl]

# choose the runs
# The compliance sweeps and the window monitor serve the rows. The gain, the balance, the clamp
# and the step test form the bench pump_response, which no row reads.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "compliance"}]
if {$mode ni {compliance response}} {
    puts stderr "pump: unknown mode $mode, expected compliance or response"
    exit 1
}

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set root [file dirname [file dirname [file normalize [info script]]]]
set frequencies {800e6 600e6}
set bands {0 1 2 3 4 5 6 7}
puts stderr "pump: corner [dict get $corner name], vdd $vdd, $mode runs"

# write the pump alone for the compliance sweeps, and a second pump and the loop capacitor for the clamp
# The pump only delivers charge in its pumping time after each rising clock edge, so every
# compliance point is a short transient with the clock running, read as the mean current.
set staticBody "
* held inputs, common mode 0.25 V below vdd
vfbp fb_hold_p 0 {vdd-0.25}
vfbn fb_hold_n 0 {vdd-0.25}
vrefp ref_hold_p 0 {vdd-0.25}
vrefn ref_hold_n 0 {vdd-0.25}

* clock at 800 MHz, shaped by an inverter as the converter output would be
vcp vdd_cp 0 {vdd}
vaux aux 0 {vdd}
ibias aux vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vclk_src clk_src 0 pulse({vdd} 0 0.2n 40p 40p 585p 1.25n)
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkp clk clk_src aux aux sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44
vreset ctl_reset 0 0
vprobe probe 0 {vdd-1.2}
vctl vctl 0 {vdd-1.1}

* band 0, where the mirrors carry the largest currents
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl probe ctl_reset band0 band1 band2 vbn vdd_cp 0 cp
.options method=trap
"
set clampBody "
* second pump on the loop capacitor for the clamp, with a stand-in vprobe behind the divider impedance of the bias block
vprobe_src probe_src 0 {vdd-1.2}
rprobe probe_src probe_clamp 130k
vclamp_reset reset_clamp 0 pwl(0 0 1n 0 1.1n {vdd})
xclampcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl_clamp probe_clamp reset_clamp band0 band1 band2 vbn aux 0 cp
xclampcap vctl_clamp aux loop_cap
.ic v(vctl_clamp)={vdd-0.6}

* loop capacitor alone, charged by 100 fC to read its value
icaptest aux captest pwl(0 0 1n 0 1.001n 10u 11n 10u 11.001n 0)
xcaptest captest aux loop_cap
rcaptest captest aux 10g
"

# write the window monitor on a staircase around each edge
set steps {}
for {set k -10} {$k <= 10} {incr k} {
    lappend steps [expr {$k * 0.005}]
}
set stepTime 20e-9
set pwl "0 {vdd-1.3+([lindex $steps 0])}"
set time 0.0
set reads {}
foreach edge {lo hi} base {{vdd-1.3} {vdd-0.9}} {
    foreach step $steps {
        append pwl " [expr {$time + 0.1e-9}] {$base+($step)}"
        set time [expr {$time + $stepTime}]
        append pwl " $time {$base+($step)}"
        lappend reads [list $edge $step [expr {$time - 1e-9}]]
    }
}
set monitorBody "
vmon vdd_mon 0 {vdd}
vaux aux 0 {vdd}

* stand-in window edges, through the divider impedance of the bias block
vlo_src lo_src 0 {vdd-1.3}
rlo lo_src vlo 130k
vhi_src hi_src 0 {vdd-0.9}
rhi hi_src vhi 90k

* logic clock at 100 MHz, shaped by an inverter as the divider output would be
vclk_src clk_src 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
xclkn clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkp clk clk_src aux aux sky130_fd_pr__pfet_01v8 w=1.93 l=0.15 ad=0.56 as=0.56 pd=4.44 ps=4.44

* vctl held by the loop capacitor, here a staircase
vctl vctl 0 pwl($pwl)
xmon vctl vlo vhi clk at_lo at_hi vdd_mon 0 vctl_mon
cat_lo at_lo 0 5f
cat_hi at_hi 0 5f
.options method=trap
"
set monitorRun "
tran 0.05n [expr {$time}]
meas tran monitor_supply avg i(vmon) from=0 to=[expr {$time}]
let monitor_current = -monitor_supply * 1e6
echo \"monitor_current_ua = \$&monitor_current\"
"
foreach read $reads {
    lassign $read edge step at
    set name [format "%s_%s" $edge [expr {round($step * 1e3) + 100}]]
    append monitorRun "
meas tran flag_$name find v(at_$edge) at=$at
meas tran edge_$name avg v(v$edge) from=[expr {$at - 15e-9}] to=$at
meas tran vctl_$name find v(vctl) at=$at
echo \"flag $edge \$&flag_$name \$&vctl_$name \$&edge_$name\"
"
}

# write the step test, the error moved from -40 ps to +10 ps between two cycles
# Edges come from piecewise-linear sources, so that the tap's error can change from one cycle to
# the next. The pump's per-cycle step must follow the new error within one cycle.
set stepPeriod [expr {1.0 / 800e6}]
set stepErrors [concat [lrepeat 8 -40e-12] [lrepeat 6 10e-12]]
proc cmlPwl {rises width} {
    set p "0 0.4"
    set n "0 0"
    foreach rise $rises {
        set fall [expr {$rise + $width}]
        append p " $rise 0.4 [expr {$rise + 75e-12}] 0 $fall 0 [expr {$fall + 75e-12}] 0.4"
        append n " $rise 0 [expr {$rise + 75e-12}] 0.4 $fall 0.4 [expr {$fall + 75e-12}] 0"
    }
    return [list $p $n]
}
set refRises {}
set tapRises {}
for {set k 1} {$k <= [llength $stepErrors] + 3} {incr k} {
    lappend refRises [expr {$k * $stepPeriod}]
}
foreach k {0 1} {
    lappend tapRises [expr {($k + 0.5) * $stepPeriod}]
}
set k 3
foreach error $stepErrors {
    lappend tapRises [expr {($k - 0.5) * $stepPeriod + $error}]
    incr k
}
lassign [cmlPwl $refRises [expr {$stepPeriod / 2}]] refP refN
lassign [cmlPwl $tapRises [expr {$stepPeriod / 2}]] tapP tapN
set stepStop [expr {($k + 1) * $stepPeriod}]
set stepBody "
vaux aux 0 {vdd}
vcp vdd_cp 0 {vdd}
ibias aux vbn 50u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and tap 4 through 500 ohm, then real tap buffers
vrp aux rawrp pwl($refP)
vrn aux rawrn pwl($refN)
rrp rawrp ref_src_p 500
rrn rawrn ref_src_n 500
vtp aux rawtp pwl($tapP)
vtn aux rawtn pwl($tapN)
rtp rawtp tap_src_p 500
rtn rawtn tap_src_n 500
xbuf0 ref_src_p ref_src_n ref_p ref_n vbn aux 0 tap_buf
xbuf4 tap_src_p tap_src_n tap_p tap_n vbn aux 0 tap_buf

* reference clock with the divider
xclock ref_p ref_n clk vbn aux 0 c2c
vdivreset divider_reset 0 pwl(0 0 0.5n 0 0.6n {vdd})
xdivider clk divider_reset clk_logic aux 0 tspc_div8
cw_clk clk 0 7f

* tap flops on converters of taps 0 and 4, with the second converter input on tap 4
xconv0 ref_p ref_n conv0 vbn aux 0 c2c
xconv4 tap_p tap_n conv4 vbn aux 0 c2c
xdummy4 tap_p tap_n 0 c2c_dummy
xflops 0 0 0 conv4 conv0 harm0 harm1 harm2 short aux 0 tap_flops
cw_conv0 conv0 0 5f
cw_conv4 conv4 0 5f

* sampler, pump and loop capacitor
xspd ref_p ref_n tap_n tap_p clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn aux 0 spd
vprobe probe 0 {vdd-1.2}
vreset ctl_reset 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl probe ctl_reset band0 band1 band2 vbn vdd_cp 0 cp
xcap vctl aux loop_cap
.ic v(vctl)={vdd-1.1}
.options method=trap klu
"
set stepRun "
tran [expr {$stepPeriod / 200}] $stepStop
"
for {set cycle 3} {$cycle < $k} {incr cycle} {
    append stepRun "meas tran clock_$cycle when v(clk)=[expr {$vdd / 2}] rise=$cycle
meas tran held_$cycle find v(vctl) at=\$&clock_$cycle
echo \"held $cycle \$&held_$cycle\"
"
}

# write the loop transients, tap 4 late by half a period plus the error
set loopRuns ""
foreach fin $frequencies {
    set period [expr {1.0 / $fin}]
    set tag [expr {round($fin / 1e6)}]
    foreach shift [list -10 0 10 [expr {-0.25e12 * $period}] [expr {0.25e12 * $period}]] {
        set shift [format %.1f $shift]
        append loopRuns "
alterparam fin=$fin
alterparam shift=${shift}e-12
reset
tran 5p [expr {12 * $period}]
meas tran t_first when v(clk)=[expr {$vdd / 2}] rise=6
meas tran t_last when v(clk)=[expr {$vdd / 2}] rise=11
meas tran v_first find v(vctl) at=\$&t_first
meas tran v_last find v(vctl) at=\$&t_last
let step = (v_last - v_first) / 5 * 1e3
echo \"step $tag $shift \$&step\"
destroy all
"
    }
}

# write the gain of the other bands at 800 MHz, where the mirrors shed a unit for each band bit
set period [expr {1.0 / 800e6}]
foreach band [lrange $bands 1 end] {
    foreach shift {-10.0 10.0} {
        append loopRuns "
alterparam fin=800e6
alterparam shift=${shift}e-12
reset
alter vband0 dc=[expr {($band & 1) * $vdd}]
alter vband1 dc=[expr {(($band >> 1) & 1) * $vdd}]
alter vband2 dc=[expr {(($band >> 2) & 1) * $vdd}]
tran 5p [expr {12 * $period}]
meas tran t_first when v(clk)=[expr {$vdd / 2}] rise=6
meas tran t_last when v(clk)=[expr {$vdd / 2}] rise=11
meas tran v_first find v(vctl) at=\$&t_first
meas tran v_last find v(vctl) at=\$&t_last
let step = (v_last - v_first) / 5 * 1e3
echo \"bandstep $band $shift \$&step\"
destroy all
"
    }
}

# write the sweeps and the clamp
proc sweep {name} {
    global vdd
    set text ""
    for {set k 0} {$k <= 27} {incr k} {
        set level [format %.4f [expr {$vdd - 1.6 + 0.04 * $k}]]
        append text "
alter vctl dc=$level
tran 10p 6.2n
meas tran charge avg i(vctl) from=3.7n to=6.2n
echo \"sweep $name $k \$&charge\"
destroy all
"
    }
    return $text
}
set complianceRuns "
alter vfbp dc=[expr {$vdd}]
alter vfbn dc=[expr {$vdd - 0.5}]
[sweep source]
alter vfbp dc=[expr {$vdd - 0.5}]
alter vfbn dc=[expr {$vdd}]
[sweep sink]
"

# The clamp starts where the balanced sweep leaves vctl.
set sweepRuns "
op
let cp_current = -i(vcp) * 1e6
echo \"cp_current_ua = \$&cp_current\"
tran 10p 12n
meas tran cap_before find v(captest) at=0.9n
meas tran cap_after find v(captest) at=11.9n
let loop_cap = 100e-15 / (cap_after - cap_before) * 1e12
echo \"loop_cap_pf = \$&loop_cap\"
destroy all
tran 2p 6.2n
meas tran window_start when v(xcp.en)=[expr {$vdd / 2}] rise=3
meas tran window_stop when v(xcp.en)=[expr {$vdd / 2}] fall=3
let window_ps = (window_stop - window_start) * 1e12
echo \"pump_window_ps = \$&window_ps\"
alter vfbp dc=[expr {$vdd - 0.245}]
alter vfbn dc=[expr {$vdd - 0.255}]
[sweep up]
alter vfbp dc=[expr {$vdd - 0.255}]
alter vfbn dc=[expr {$vdd - 0.245}]
[sweep down]
alter vfbp dc=[expr {$vdd - 0.25}]
alter vfbn dc=[expr {$vdd - 0.25}]
[sweep balanced]
tran 0.1n 500n
let clamp_gap = v(vctl_clamp) - v(probe_clamp)
meas tran clamp_done when clamp_gap=0.01 fall=1
meas tran clamp_final find clamp_gap at=500n
let clamp_ns = (clamp_done - 1e-9) * 1e9
let clamp_mv = clamp_final * 1e3
echo \"clamp_ns = \$&clamp_ns\"
echo \"clamp_offset_mv = \$&clamp_mv\"
"

set body "
.include $root/bench/ref_source.spice
.param fin=800e6 shift=0

* supplies, the pump on its own
vaux aux 0 {vdd}
vcp vdd_cp 0 {vdd}

* tap buffers, reference clock and bias
.include $root/bench/sampler_inputs.spice

* sampler, pump and loop capacitor, vctl starting mid-window
xspd ref_p ref_n tap_n tap_p clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n vbn aux 0 spd
vprobe probe 0 {vdd-1.2}
vreset ctl_reset 0 0
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n clk vctl probe ctl_reset band0 band1 band2 vbn vdd_cp 0 cp
xcap vctl aux loop_cap
.ic v(vctl)={vdd-1.1}

.options method=trap
"

# run the decks of the mode side by side on spare cores
proc control {text} {
    return "\n.control\nset num_threads=1\n$text\n.endc\n.end\n"
}
if {$mode eq "compliance"} {
    set jobs [list \
        [dict create name pump_compliance deck [sim::deck "Pump compliance sweeps" "$staticBody[control $complianceRuns]"]] \
        [dict create name pump_monitor deck [sim::deck "Window monitor staircase" "$monitorBody[control $monitorRun]"]]]
} else {
    set jobs [list \
        [dict create name pump_gain deck [sim::deck "Pump gain" "$body[control $loopRuns]"]] \
        [dict create name pump_sweeps deck [sim::deck "Pump balance sweeps and clamp" "$staticBody$clampBody[control $sweepRuns]"]] \
        [dict create name pump_step deck [sim::deck "Pump step test" "$stepBody[control $stepRun]"]]]
}
set log [join [dict values [sim::run_many $jobs]] \n]
set figures [sim::figures $log]
puts stderr "pump: simulation done"

# collect the per-cycle steps and the sweeps
set steps [dict create]
set bandSteps [dict create]
set sweeps [dict create]
set stepLevels [dict create]
set flags {}
foreach line [split $log \n] {
    set line [string trim $line "\" "]
    if {[regexp {^step\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> tag shift step]} {
        dict set steps $tag $shift $step
    } elseif {[regexp {^bandstep\s+(\d)\s+(\S+)\s+(\S+)\s*$} $line -> band shift step]} {
        dict set bandSteps $band $shift $step
    } elseif {[regexp {^flag\s+(lo|hi)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> edge flag vctl level]} {
        lappend flags [list $edge $flag $vctl $level]
    } elseif {[regexp {^held\s+(\d+)\s+(\S+)\s*$} $line -> cycle level]} {
        dict set stepLevels $cycle $level
    } elseif {[regexp {^sweep\s+(\S+)\s+(\d+)\s+(\S+)\s*$} $line -> kind index current]} {
        if {![string is double -strict $current]} {
            error "pump: $kind sweep point $index reads $current"
        }
        dict lappend sweeps $kind [expr {$current * 1e6}]
    }
}
# check that the mode's sweeps and readings are complete
set kinds [expr {$mode eq "compliance" ? {source sink} : {up down balanced}}]
foreach kind $kinds {
    if {![dict exists $sweeps $kind] || [llength [dict get $sweeps $kind]] != 28} {
        error "pump: the $kind sweep is incomplete"
    }
}
set middle 13

# compliance window around vdd - 1.06 V, from mean currents over a cycle
if {$mode eq "compliance"} {
    if {[llength $flags] != [llength $reads]} {
        error "pump: [llength $flags] of [llength $reads] monitor readings in the log"
    }
    set source [dict get $sweeps source]
    set sink [dict get $sweeps sink]
    set count [llength $source]
    set sourceNominal [lindex $source $middle]
    set sinkNominal [lindex $sink $middle]
    if {$sourceNominal <= 0 || $sinkNominal >= 0} {
        error "pump: saturated currents $sourceNominal and $sinkNominal uA have the wrong sign"
    }
    proc inside {source sink index sourceNominal sinkNominal} {
        expr {abs([lindex $source $index] / $sourceNominal - 1) <= 0.1 && abs([lindex $sink $index] / $sinkNominal - 1) <= 0.1}
    }
    set low $middle
    while {$low > 0 && [inside $source $sink [expr {$low - 1}] $sourceNominal $sinkNominal]} {
        incr low -1
    }
    set high $middle
    while {$high < $count - 1 && [inside $source $sink [expr {$high + 1}] $sourceNominal $sinkNominal]} {
        incr high
    }
    set windowLow [expr {$vdd - 1.6 + 0.04 * $low}]
    set windowHigh [expr {$vdd - 1.6 + 0.04 * $high}]
    set windowOk [expr {$windowLow <= $vdd - 1.4 + 1e-6 && $windowHigh >= $vdd - 0.8 - 1e-6}]

    # monitor thresholds from the staircase
    foreach edge {lo hi} {
        set previous ""
        set threshold ""
        foreach reading $flags {
            lassign $reading name flag vctl level
            if {$name ne $edge} {
                continue
            }
            set bit [expr {$flag > $vdd / 2}]
            if {$previous eq ""} {
                set expectedFirst [expr {$edge eq "lo" ? 1 : 0}]
                if {$bit != $expectedFirst} {
                    error "pump: at_$edge reads $bit 50 mV outside the window edge"
                }
            } elseif {$bit != $previous && $threshold eq ""} {
                set threshold [expr {($vctl + $previousVctl) / 2 - $level}]
            }
            set previous $bit
            set previousVctl $vctl
        }
        if {$threshold eq ""} {
            error "pump: at_$edge never changes over the staircase"
        }
        set margin($edge) [expr {$edge eq "lo" ? $threshold : -$threshold}]
    }

    # print the compliance and monitor figures
    if {![dict exists $figures monitor_current_ua]} {
        error "pump: no figure monitor_current_ua in the log"
    }
    sim::report source_ua $sourceNominal %.1f
    sim::report sink_ua [expr {-$sinkNominal}] %.1f
    sim::report window_low_v $windowLow %.3f
    sim::report window_high_v $windowHigh %.3f
    sim::report window_ok $windowOk %d
    sim::report monitor_current_ua [dict get $figures monitor_current_ua] %.2f
    sim::report monitor_lo_margin_mv [expr {$margin(lo) * 1e3}] %.1f
    sim::report monitor_hi_margin_mv [expr {$margin(hi) * 1e3}] %.1f
    exit 0
}

# gain per cycle and saturated steps at each frequency
proc stepAt {steps tag shift} {
    set shift [format %.1f $shift]
    if {![dict exists $steps $tag $shift]} {
        error "pump: no step at $tag MHz, error $shift ps"
    }
    return [dict get $steps $tag $shift]
}
set slew ""
foreach fin $frequencies {
    set tag [expr {round($fin / 1e6)}]
    set quarter [expr {0.25e12 / $fin}]
    set gain [expr {([stepAt $steps $tag -10] - [stepAt $steps $tag 10]) / 20.0}]
    set offset [expr {[stepAt $steps $tag 0] / $gain}]
    set up [stepAt $steps $tag [expr {-$quarter}]]
    set down [stepAt $steps $tag $quarter]
    sim::report gain_${tag}_mv_per_cycle_ps $gain %.4f
    sim::report offset_${tag}_ps $offset %.2f
    sim::report slew_up_${tag}_mv $up %.2f
    sim::report slew_down_${tag}_mv $down %.2f
    foreach value [list $up [expr {-$down}]] {
        if {$slew eq "" || $value < $slew} {
            set slew $value
        }
    }
    if {$tag == 800} {
        set gain800 $gain
    }
}

# charge per cycle for a held difference of 10 mV either way, at vdd - 1.08 V
set charge [expr {([lindex [dict get $sweeps up] $middle] - [lindex [dict get $sweeps down] $middle]) / 20.0 / 800e-3}]

# imbalance at zero error inside the control window, as phase error
set balanced [dict get $sweeps balanced]
set imbalance 0.0
for {set i 5} {$i <= 20} {incr i} {
    set value [lindex $balanced $i]
    if {abs($value) > abs($imbalance)} {
        set imbalance $value
    }
}
if {![dict exists $figures loop_cap_pf] || [dict get $figures loop_cap_pf] <= 0} {
    error "pump: no loop capacitance reading in the log"
}
set loopCap [expr {[dict get $figures loop_cap_pf] * 1e-12}]
set imbalancePs [expr {$imbalance * 1e-6 / 800e6 / $loopCap * 1e3 / $gain800}]

# step response, per-cycle vctl steps around the error step
# Clock edge 3 + n samples the n-th error, and the pump moves vctl in the cycle after it.
set moves {}
for {set cycle 3} {$cycle < $k - 1} {incr cycle} {
    foreach at [list $cycle [expr {$cycle + 1}]] {
        if {![dict exists $stepLevels $at] || ![string is double -strict [dict get $stepLevels $at]]} {
            error "pump: no vctl reading at clock edge $at of the step test"
        }
    }
    lappend moves [expr {([dict get $stepLevels [expr {$cycle + 1}]] - [dict get $stepLevels $cycle]) * 1e3}]
}
puts stderr "pump: step test, vctl step each cycle (mV): [join [lmap m $moves {format %.3f $m}] { }]"
set before [lindex $moves 6]
set final [lindex $moves end]
if {$before <= 0 || $final >= 0} {
    error "pump: the step test steps have the wrong sign ($before and $final mV)"
}
set follow [expr {100.0 * ([lindex $moves 8] - $before) / ($final - $before)}]

# gain of every band at 800 MHz
set bandGains [list $gain800]
foreach band [lrange $bands 1 end] {
    foreach shift {-10.0 10.0} {
        if {![dict exists $bandSteps $band $shift] || ![string is double -strict [dict get $bandSteps $band $shift]]} {
            error "pump: no step in band $band at $shift ps"
        }
    }
    lappend bandGains [expr {([dict get $bandSteps $band -10.0] - [dict get $bandSteps $band 10.0]) / 20.0}]
}

# print the gain, balance, clamp and step figures
sim::report gain_mv_per_cycle_ps $gain800 %.4f
foreach band $bands gain $bandGains {
    sim::report gain_band${band}_mv_per_cycle_ps $gain %.4f
}
sim::report band7_to_band0_gain [expr {[lindex $bandGains end] / $gain800}] %.3f
sim::report loop_cap_pf [expr {$loopCap * 1e12}] %.3f
sim::report slew_mv_per_cycle $slew %.2f
sim::report charge_fc_per_mv $charge %.3f
sim::report imbalance_ua [expr {abs($imbalance)}] %.2f
sim::report imbalance_ps [expr {abs($imbalancePs)}] %.2f
foreach name {cp_current_ua pump_window_ps clamp_ns clamp_offset_mv} {
    if {![dict exists $figures $name]} {
        error "pump: no figure $name in the log"
    }
    sim::report $name [dict get $figures $name] %.2f
}
sim::report step_follow_pct $follow %.1f
