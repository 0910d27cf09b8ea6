# Closed loop bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sim.tcl]
source [file join $root lib measure.tcl]
source [file join $root bench fit.tcl]
source [file join $root bench offset.tcl]
set mode [expr {$argc > 0 ? [lindex $argv 0] : "loop"}]
if {$mode ni {loop model}} {
    puts stderr "loop: unknown mode $mode, expected loop or model"
    exit 1
}

# run the block fit and the model cases as the model bench
if {$mode eq "model"} {
    if {[catch {fit::run} params]} {
        puts stderr $params
        exit 1
    }
    if {[info exists ::env(FIT_ONLY)] && $::env(FIT_ONLY) ne ""} {
        puts stderr "loop: FIT_ONLY is set, so the model cases are left out"
        exit 0
    }
    set status [catch {exec $fit::python [file join $root model cases.py] --params $params 2>@stderr} output]
    regsub {\n?child process exited abnormally$} $output "" output
    puts $output
    if {$status} {
        puts stderr "loop: the model cases did not all run"
        exit 1
    }
    exit 0
}

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set fin [dict get $corner fin]
set dir [dict get $corner dir]
set period [expr {1.0 / $fin}]
set source [file join $root bench ref_source.spice]
puts stderr "loop: corner [dict get $corner name], [format %.0f [expr {$fin / 1e6}]] MHz, vdd $vdd"

# The band search probes at vprobe and takes the slowest band that is short
# of half a period there by more than the short flop's largest skew.
set skew 80e-12

# The loop starts a tenth of a period from lock and runs 140 cycles at 800 MHz,
# 120 at 600 MHz and 160 elsewhere. By those counts the mean error of the last
# 10 cycles lies within 0.01 ps and the jitter within 0.003 ps of their values
# at 160 cycles at every corner, the slowest tail being ss at 800 MHz (CI run of
# commit 41a190d, its waveforms cut at each count). The last 20 cycles judge lock.
set cycles 160
if {abs($fin - 800e6) < 1e3} {
    set cycles 140
} elseif {abs($fin - 600e6) < 1e3} {
    set cycles 120
}
set steps 200

proc ps {seconds} {
    format %.2f [expr {$seconds * 1e12}]
}

# write the line block deck for a list of band and control points
# A point's level is either probe or a fraction of the window above vlo.
proc line_deck {name points} {
    global source fin vdd period dir
    set step [expr {$period / 100}]
    set stop [expr {6 * $period}]
    set start [expr {3 * $period}]
    set body "
.include $source
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsg vdd vctl dc 0.9
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0
vlow low 0 dc 0
vhigh high 0 dc {vdd}
xsrc ref_p ref_n vdd ref_source fin=$fin swing=0.4 edge=60p duty=0.5 delay=0
xbias vbn vlo vprobe vhi en vdd 0 dl_bias
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd 0 dl_line

* interpolator at code 32 on the taps
xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ low high low low low low low low low low low low pi_p pi_n vbn vdd 0 pi
xout pi_p pi_n pi_out vbn vdd 0 c2c

* tap buffer loads, the core's own detectors
xdetect buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ ref_clk hold_ref_p hold_ref_n hold_fb_p hold_fb_n harm0 harm1 harm2 short vbn vdd 0 dll_detect

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vlo_v = v(vlo)
let vprobe_v = v(vprobe)
let vhi_v = v(vhi)
echo \"vlo_v = \$&vlo_v\"
echo \"vprobe_v = \$&vprobe_v\"
echo \"vhi_v = \$&vhi_v\"
set vlo = \$&vlo_v
set vprobe = \$&vprobe_v
set vhi = \$&vhi_v
rusage time
"
    foreach point $points {
        lassign $point tag band level
        if {$level eq "probe"} {
            set vctl "\$vprobe"
        } else {
            set vctl "\$vlo + $level * (\$vhi - \$vlo)"
        }
        append body "
alter vband0 dc = [expr {($band & 1) * $vdd}]
alter vband1 dc = [expr {(($band >> 1) & 1) * $vdd}]
alter vband2 dc = [expr {(($band >> 2) & 1) * $vdd}]
let vsg = $vdd - ($vctl)
alter vsg dc = \$&vsg
tran $step $stop $start $step
let tap0 = v(tap0_p) - v(tap0_n)
let tap4 = v(tap4_p) - v(tap4_n)
let vctl_v = v(vctl)
wrdata [file join $dir $name-$tag.txt] tap0 tap4 vctl_v
rusage time
"
    }
    append body ".endc\n"
    return [sim::deck "Line block run" $body {dl_line dll_detect}]
}

# measure the line delay of one block run
proc line_delay {name tag} {
    global dir
    set data [sim::wrdata [file join $dir $name-$tag.txt]]
    set time [dict get $data time]
    set tap0 [measure::crossings $time [dict get $data tap0] 0 rise]
    set tap4 [measure::crossings $time [dict get $data tap4] 0 rise]
    set delays [measure::phase_errors $tap0 $tap4 0]
    set vctl [lindex [dict get $data vctl_v] end]
    return [list [measure::mean $delays] $vctl]
}

# read the window edges and the probe voltage from a block run log
proc window {log} {
    set figures [sim::figures $log]
    set levels {}
    foreach name {vlo_v vprobe_v vhi_v} {
        if {![dict exists $figures $name]} {
            error "loop: the block run printed no $name"
        }
        lappend levels [dict get $figures $name]
    }
    return $levels
}

# pick the band that the search would pick
proc choose_band {} {
    global period skew
    set points {}
    foreach band {0 1 2 3 4 5 6 7} {
        lappend points [list b$band $band probe]
    }
    puts stderr "loop: line block run over the 8 bands at vprobe"
    set log [sim::run line_bands [line_deck line_bands $points]]
    set levels [window $log]
    puts stderr [format "loop: window %.3f V to %.3f V, probe %.3f V" \
        [lindex $levels 0] [lindex $levels 2] [lindex $levels 1]]
    set band ""
    foreach b {0 1 2 3 4 5 6 7} {
        set delay [lindex [line_delay line_bands b$b] 0]
        puts stderr "loop: band $b delay [ps $delay] ps at vprobe"
        if {$delay < $period / 2 - $skew} {
            set band $b
        }
    }
    if {$band eq ""} {
        error "loop: no band is short of half a period by [ps $skew] ps at vprobe"
    }
    puts stderr "loop: band $band is the slowest short by more than [ps $skew] ps at vprobe"
    return [list $band $levels]
}

# find the vctl where the line delay crosses a target on a swept curve
proc crossing {curve target} {
    foreach a [lrange $curve 0 end-1] b [lrange $curve 1 end] {
        lassign $a d0 v0
        lassign $b d1 v1
        if {($d0 - $target) * ($d1 - $target) <= 0 && $d1 != $d0} {
            return [expr {$v0 + ($target - $d0) * ($v1 - $v0) / ($d1 - $d0)}]
        }
    }
    return ""
}

# find the preset vctl a tenth of a period from lock
# The loop starts short of half a period where the band reaches 0.4 of a
# period inside the window, and long by the same amount where it does not.
# A band that reaches neither (band 0 at ss and 800 MHz) starts from the
# window edge that lies further from lock.
proc preset_vctl {band} {
    global period
    set fractions {0 0.15 0.3 0.45 0.6 0.75 0.9 1}
    set points {}
    foreach fraction $fractions {
        lappend points [list f$fraction $band $fraction]
    }
    puts stderr "loop: line block run across the window in band $band"
    sim::run line_sweep [line_deck line_sweep $points]
    set curve {}
    foreach fraction $fractions {
        lappend curve [line_delay line_sweep f$fraction]
    }
    foreach point $curve {
        lassign $point delay voltage
        puts stderr [format "loop: vctl %.3f V, delay %s ps" $voltage [ps $delay]]
    }
    foreach share {0.4 0.6} {
        set preset [crossing $curve [expr {$share * $period}]]
        if {$preset ne ""} {
            puts stderr [format "loop: preset vctl %.4f V for a delay of %s ps" \
                $preset [ps [expr {$share * $period}]]]
            return $preset
        }
    }
    lassign [lindex $curve 0] low lowVctl
    lassign [lindex $curve end] high highVctl
    set preset [expr {abs($low - $period / 2) >= abs($high - $period / 2) ? $lowVctl : $highVctl}]
    puts stderr [format "loop: band %d reaches neither 0.4 nor 0.6 of a period, so the preset is\
        the window edge further from lock, vctl %.4f V" $band $preset]
    return $preset
}

# write the closed loop deck
proc loop_deck {band preset} {
    global source fin vdd period dir cycles steps
    set step [expr {$period / $steps}]
    set stop [expr {$cycles * $period}]
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set bits {}
    foreach k {0 1 2} {
        lappend bits "vband$k band$k 0 dc [expr {(($band >> $k) & 1) * $vdd}]"
    }
    set body "
.include $source
.include $cells

* The DLL supply feeds the analog blocks only. The reference source and the
* flops have their own.
vdll vdd 0 {vdd}
vref_supply vdd_ref 0 {vdd}
vflop_supply vdd_flop 0 {vdd}

* control inputs
[join $bits \n]
ven en 0 dc {vdd}
vctl_reset ctl_reset 0 dc 0
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vlow low 0 dc 0
vhigh high 0 dc {vdd}

* The source's outputs are crossed, so the reference starts high and its
* first edge falls. Inverted tap 4 then makes its first rising edge from
* that fall, and the first sample already sees the preset's error.
xsrc ref_n ref_p vdd_ref ref_source fin=$fin swing=0.4 edge=60p duty=0.5 delay=0

* interpolator at code 32, tap 4 alone
xcore ref_p ref_n en ctl_reset band0 band1 band2 low high low low
+ low low low low low low low low rst_n tx_clk clk_logic harm0 harm1 harm2 short
+ at_lo at_hi vctl vlo vhi vdd 0 dll_core

* transmit clock load
xflop0 tx_clk low 0 0 vdd_flop vdd_flop q0 sky130_fd_sc_hd__dfxtp_1
xflop1 tx_clk low 0 0 vdd_flop vdd_flop q1 sky130_fd_sc_hd__dfxtp_1
xflop2 tx_clk low 0 0 vdd_flop vdd_flop q2 sky130_fd_sc_hd__dfxtp_1
xflop3 tx_clk low 0 0 vdd_flop vdd_flop q3 sky130_fd_sc_hd__dfxtp_1

* flag loads, a synchroniser flop of the logic and its wire on each
xsync0 clk_logic harm0 0 0 vdd_flop vdd_flop sync0 sky130_fd_sc_hd__dfxtp_1
xsync1 clk_logic harm1 0 0 vdd_flop vdd_flop sync1 sky130_fd_sc_hd__dfxtp_1
xsync2 clk_logic harm2 0 0 vdd_flop vdd_flop sync2 sky130_fd_sc_hd__dfxtp_1
xsync3 clk_logic short 0 0 vdd_flop vdd_flop sync3 sky130_fd_sc_hd__dfxtp_1
cw_harm0 harm0 0 10f
cw_harm1 harm1 0 10f
cw_harm2 harm2 0 10f
cw_short short 0 10f

* Hold vctl at the preset through the operating point. A start from zero
* with uic leaves dl_bias in a state with vbn near 1.5 V and no line swing.
.ic v(vctl)=$preset
.save v(xcore.tap0_p) v(xcore.tap0_n) v(xcore.tap4_p) v(xcore.tap4_n)
.save v(ref_p) v(ref_n) v(tx_clk) v(vctl) v(vlo) v(vhi) v(vdd) i(vdll)
.save v(harm0) v(harm1) v(harm2) v(short)
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $stop 0 $step
let tap0 = v(xcore.tap0_p) - v(xcore.tap0_n)
let tap4 = v(xcore.tap4_p) - v(xcore.tap4_n)
let ref = v(ref_p) - v(ref_n)
let tx = v(tx_clk)
let vctl_v = v(vctl)
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vdd_v = v(vdd)
let idd = -i(vdll)
let harm0 = v(harm0)
let harm1 = v(harm1)
let harm2 = v(harm2)
let short = v(short)
wrdata [file join $dir loop.txt] tap0 tap4 ref tx vctl_v vlo_v vhi_v vdd_v idd harm0 harm1 harm2 short
rusage time
.endc
"
    return [sim::deck "Closed loop" $body {dl_line dll_detect dll_core}]
}

# measure the closed loop from its waveforms
# Figures that a row holds fail the bench when they cannot be measured. The
# others are reported missing and leave the rest of the run standing.
proc loop_figures {data period vdd fin} {
    set time [dict get $data time]
    set tap0 [measure::crossings $time [dict get $data tap0] 0 rise]
    set tap4 [measure::crossings $time [dict get $data tap4] 0 rise]
    set ref [measure::crossings $time [dict get $data ref] 0 rise]
    set tx [measure::crossings $time [dict get $data tx] [expr {$vdd / 2.0}] rise]

    # Leave out the first cycle, whose edges start from the DC state.
    set first [lsearch -sorted -real -bisect $tap0 $period]
    set tap0 [lrange $tap0 [expr {$first + 1}] end]

    # phase error each cycle
    set errors [measure::phase_errors $tap0 $tap4 [expr {$period / 2.0}]]
    set times [lrange $tap0 0 [expr {[llength $errors] - 1}]]
    set vctl [measure::samples $time [dict get $data vctl_v] $times]
    set vlo [measure::samples $time [dict get $data vlo_v] $times]
    set vhi [measure::samples $time [dict get $data vhi_v] $times]
    puts stderr "loop: phase error each cycle (ps):\
        [join [lmap e $errors {format %.1f [expr {$e * 1e12}]}] { }]"

    # judge lock over the last 20 cycles
    set span [lindex $times end-19]
    set recent {}
    foreach t $time v [dict get $data vctl_v] {
        if {$t >= $span} {
            lappend recent $v
        }
    }
    set low [measure::mean [lrange $vlo end-19 end]]
    set high [measure::mean [lrange $vhi end-19 end]]
    lassign [measure::locked $errors $period $recent $low $high] locked reason
    puts stderr "loop: locked $locked, $reason"

    set figures [dict create locked $locked vlo_v $low vhi_v $high]
    set missing {}
    set needed {static_error_ps dj_pp_ps power_mw overshoot_pct flags_raised}

    # read the tap flops over the same 20 cycles
    if {[catch {
        set raised {}
        foreach flag {harm0 harm1 harm2 short} {
            if {[measure::high_after $time [dict get $data $flag] [expr {$vdd / 2.0}] $span]} {
                lappend raised $flag
            }
        }
        set raised
    } raised]} {
        puts stderr "loop: no flags_raised: $raised"
        lappend missing flags_raised
    } else {
        puts stderr "loop: flags raised over the last 20 cycles: [expr {[llength $raised] ? [join $raised {, }] : {none}}]"
        dict set figures flags_raised [llength $raised]
    }

    # The start, the settling and the overshoot are taken from the first cycle that the loop produced.
    set own {}
    set ownTimes {}
    if {[catch {measure::first_loop_cycle $errors $vctl} first]} {
        puts stderr "loop: no first loop cycle: $first"
    } else {
        set own [lrange $errors $first end]
        set ownTimes [lrange $times $first end]
        puts stderr [format "loop: the loop's own cycles start at cycle %d, %.1f ps" $first \
            [expr {[lindex $own 0] * 1e12}]]
        dict set figures loop_first_cycle $first
        dict set figures start_error_ps [expr {[lindex $own 0] * 1e12}]
    }
    foreach {name script} {
        static_error_ps {expr {abs([measure::static_error $errors]) * 1e12}}
        static_drift_ps {expr {abs([measure::static_error $errors] -
            [measure::mean [lrange $errors end-19 end-10]]) * 1e12}}
        dj_pp_ps {expr {[measure::jitter_pp $ref $tx] * 1e12}}
        dj_tap0_pp_ps {expr {[measure::jitter_pp $tap0 $tx] * 1e12}}
        power_mw {measure::power $time [dict get $data vdd_v] [dict get $data idd] $period 10}
        vctl_lock_v {measure::mean [lrange $vctl end-9 end]}
        overshoot_pct {measure::overshoot $own}
        settling_ns {expr {[measure::settling $ownTimes $own] * 1e9}}
    } {
        if {[catch $script value]} {
            puts stderr "loop: no $name: $value"
            if {$name in $needed} {
                lappend missing $name
            }
        } else {
            dict set figures $name $value
        }
    }
    return [list $figures $missing $own]
}

# fit the loop gain with the pump's late charge at the loop's corner and frequency
# The gain and its bandwidth come from model/loop_gain.py, and the waveform's own decay over the
# cycles that the fit used is a second reading of the same settling.
proc loop_gain {own pumpRuns lock} {
    global dir fin vdd root
    package require json::write
    set rows [fit::pump_rows $pumpRuns]
    set path [file join $dir loop_gain.json]
    set out [open $path w]
    puts $out [json::write object fin_hz $fin vdd_v $vdd lock_vctl_v $lock \
        errors_s [json::write array {*}$own] pump [json::write array {*}$rows]]
    close $out
    set status [catch {exec $fit::python [file join $root model loop_gain.py] --runs $path 2>@stderr} output]
    regsub {\n?child process exited abnormally$} $output "" output
    set figures [sim::figures $output]
    if {$status} {
        puts stderr "loop: the loop gain fit did not give every figure"
    }
    foreach name {gain_first_cycle gain_last_cycle} {
        if {![dict exists $figures $name]} {
            return $figures
        }
    }
    set first [dict get $figures gain_first_cycle]
    set last [dict get $figures gain_last_cycle]
    if {[catch {measure::decay $own $first $last} ratio]} {
        puts stderr "loop: no decay over cycles $first to $last: $ratio"
    } else {
        dict set figures small_signal_ratio $ratio
    }
    return $figures
}

# choose the band and the start
lassign [choose_band] band levels
set preset [preset_vctl $band]

# The run at 800 MHz also fits the model where it settles and runs the
# detector offsets. Runs at other frequencies take the fit's pump levels at
# their own frequency beside the transistor loop, for the late charge.
set full [expr {abs($fin - 800e6) < 1e3}]
set jobs [list [dict create name loop deck [loop_deck $band $preset]]]
if {$full} {
    if {[catch {fit::prepare [list $band $fin]} fitJobs]} {
        puts stderr $fitJobs
        exit 1
    }
    lappend jobs {*}$fitJobs
    set pumpRuns [dict get $fit::pumpJob runs]
} else {
    lassign $levels low probe high
    if {[catch {
        fit::setup [list $band $fin]
        fit::pump_job [dict create $fit::tempCorner [dict create vlo $low vhi $high vprobe $probe]] $fin
    } pumpJob]} {
        puts stderr $pumpJob
        exit 1
    }
    lappend jobs $pumpJob
    set pumpRuns [dict get $pumpJob runs]
}

# run the closed loop, and the fit's block runs beside it on spare cores
puts stderr "loop: closed loop, $cycles cycles at $steps steps a cycle, band $band"
set began [clock milliseconds]
set logs [sim::run_many $jobs]
puts stderr [format "loop: closed loop and block runs took %.1f minutes" \
    [expr {([clock milliseconds] - $began) / 60000.0}]]
if {$full && [catch {fit::finish $logs} params]} {
    puts stderr $params
    exit 1
}

# print the figures
lassign [loop_figures [sim::wrdata [file join $dir loop.txt]] $period $vdd $fin] figures missing own
dict set figures band $band
dict set figures preset_vctl_v $preset
dict set figures vprobe_v [lindex $levels 1]
if {[llength $own] > 0 && [dict exists $figures vctl_lock_v]} {
    set figures [dict merge $figures [loop_gain $own $pumpRuns [dict get $figures vctl_lock_v]]]
}
if {![dict exists $figures bandwidth_mhz]} {
    lappend missing bandwidth_mhz
}

# add the worst detector offset under mismatch to the static error
if {$full && [dict exists $figures static_error_ps]} {
    set vsg [expr {$vdd - [dict get $figures vctl_lock_v]}]
    if {[catch {offset::worst_ps $band $vsg $fin} result]} {
        puts stderr "loop: the offset runs failed: $result"
        exit 1
    }
    lassign $result worst offsets
    dict set figures static_loop_ps [dict get $figures static_error_ps]
    dict set figures offset_worst_ps $worst
    dict set figures static_error_ps [expr {[dict get $figures static_error_ps] + $worst}]
}

# compare the model's settling from the same preset with the transistors'
# Each settling time counts from the first cycle that its own loop produced, and the model's
# first cycle is the preset itself. The distance between the two first errors is given in % of
# the transistors' step to their settled mean.
if {$full} {
    if {![dict exists $figures settling_ns]} {
        lappend missing model_error_pct model_start_pct
    } elseif {[catch {exec $fit::python [file join $root model settle.py] --params $params \
            --fin $fin --band $band --vctl $preset 2>@stderr} output]} {
        puts stderr "loop: the model's settling failed: $output"
        lappend missing model_error_pct model_start_pct
    } else {
        set model [sim::figures $output]
        if {![dict exists $model model_settling_ns] || ![dict exists $model model_start_error_ps]} {
            puts stderr "loop: the model printed no settling time or no start"
            lappend missing model_error_pct model_start_pct
        } else {
            set settling [dict get $figures settling_ns]
            dict set figures model_settling_ns [dict get $model model_settling_ns]
            dict set figures model_error_pct \
                [expr {100.0 * abs([dict get $model model_settling_ns] - $settling) / $settling}]
            set start [dict get $figures start_error_ps]
            set step [expr {abs($start - 1e12 * [measure::static_error $own])}]
            dict set figures model_start_error_ps [dict get $model model_start_error_ps]
            dict set figures model_start_pct \
                [expr {100.0 * abs([dict get $model model_start_error_ps] - $start) / $step}]
        }
    }
}
foreach {name format} {
    locked %d flags_raised %d static_error_ps %.2f static_drift_ps %.2f dj_pp_ps %.2f dj_tap0_pp_ps %.2f
    power_mw %.3f vctl_lock_v %.4f vlo_v %.4f vprobe_v %.4f vhi_v %.4f
    late_share_0 %.3f late_share_1 %.3f late_share_2 %.3f late_share_3 %.3f late_share_4 %.3f
    late_share_5 %.3f linear_span_ps %.1f gain_first_cycle %d gain_last_cycle %d
    loop_gain %.4f decay_ratio %.4f small_signal_ratio %.4f bandwidth_mhz %.1f
    overshoot_pct %.1f settling_ns %.2f band %d preset_vctl_v %.4f loop_first_cycle %d
    start_error_ps %.2f static_loop_ps %.2f offset_worst_ps %.2f
    model_settling_ns %.2f model_error_pct %.1f model_start_error_ps %.2f model_start_pct %.1f
} {
    if {[dict exists $figures $name]} {
        sim::report $name [dict get $figures $name] $format
    }
}
if {[llength $missing] > 0} {
    puts stderr "loop: failed to measure [join $missing {, }]"
    exit 1
}
