# Tap flop fault detection

source [file join [file dirname [info script]] .. lib sim.tcl]

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set fin [dict get $corner fin]
set period [expr {1.0 / $fin}]
set root [file dirname [file dirname [file normalize [info script]]]]
puts stderr "detector: corner [dict get $corner name], vdd $vdd, fin [expr {$fin / 1e6}] MHz"

# set the timing of every run
# Flags are read over the last four reference cycles, after every tap source has started.
set cycles 8
set step 5p
set stop [expr {$cycles * $period}]
set windowStart [expr {4.2 * $period}]
set windowStop [expr {($cycles - 0.1) * $period}]
set half [expr {$period / 2.0}]
set low [expr {0.2 * $vdd}]
set high [expr {0.8 * $vdd}]
set flags {harm0 harm1 harm2 short}

# write the keeping of one figure for the end of the run
# ngspice writes its notes to stderr unbuffered and its echoes to stdout buffered, so an echo
# between runs can be split in the log. Every figure is kept in a variable and printed after
# the last run.
set printed {}
proc keep {name vector} {
    global printed
    lappend printed $name
    return "set ${name}_text = \"\$&$vector\"\n"
}

# write a run with the line delay and duty cycle given
proc run {line duty} {
    global step stop
    return "
alterparam line=$line
alterparam duty=$duty
reset
tran $step $stop
"
}

# write a run that records the extremes of every flag
proc runCase {name line duty} {
    global windowStart windowStop flags
    set text [run $line $duty]
    foreach flag $flags {
        foreach extreme {max min} {
            set vector ${name}_${flag}_$extreme
            append text "meas tran $vector $extreme v($flag) from=$windowStart to=$windowStop
[keep $vector $vector]"
        }
    }
    return $text
}

# write a run that reads the short flag at a given shortfall
# The shortfall is a control expression, and short_read holds the flag at the end.
proc runShortfall {shortfall} {
    global half windowStop
    return "let line_value = $half - ($shortfall)
[run {$&line_value} 0.5]
meas tran short_read find v(short) at=$windowStop
"
}

# write the measure of how far tap 1's request trails the reference request
# The tap 1 request is taken as the first to rise within half a period either side of the
# reference request, so a request that arrives first gives a negative lag.
proc requestLag {} {
    global windowStart half vdd
    set vhalf [expr {$vdd / 2.0}]
    return "meas tran ref_rise when v(xdetect.xflops.ref_req)=$vhalf rise=1 td=$windowStart
let tap1_from = ref_rise - $half
meas tran tap1_rise when v(xdetect.xflops.req1)=$vhalf rise=1 td=\$&tap1_from
let tap1_lag = (tap1_rise - ref_rise) * 1e12
[keep tap1_lag_ps tap1_lag]"
}

# run the lock cases, with the falling edge of tap 4 on the rising reference edge
set control ""
foreach {name duty} {lock 0.5 duty45 0.45 duty55 0.55} {
    append control [runCase $name [expr {(1.0 - $duty) * $period}] $duty]
    if {$name eq "lock"} {
        append control [requestLag]
    }
    append control "destroy all\n"
}

# run the line at three half periods
append control [runCase harmonic [expr {3.0 * $half}] 0.5]
append control "destroy all\n"

# check the ends of the skew search
# The short flag must be clear with no shortfall and set at 160 ps, or the search has nothing to find.
set vhalf [expr {$vdd / 2.0}]
foreach {name shortfall} {bracket_low 0 bracket_high 160e-12} {
    append control "[runShortfall $shortfall]
let $name = short_read gt $vhalf
[keep $name $name]destroy all
"
}

# search for the skew by bisection
append control "set low_edge = 0
set high_edge = 160e-12
repeat 8
  let middle = (\$low_edge + \$high_edge) / 2
  set middle_text = \"\$&middle\"
  [runShortfall {$middle_text}]
  if short_read gt $vhalf
    set high_edge = \"\$middle_text\"
  else
    set low_edge = \"\$middle_text\"
  end
  destroy all
end
let skew = (\$low_edge + \$high_edge) / 2
[keep skew_s skew]set skew_text = \"\$&skew\"
"

# run a line short by 40 ps more than the skew, and one just past the largest skew
append control "let line_value = $half - \$skew_text - 40e-12
[runCase shortfall {$&line_value} 0.5]
destroy all
[runCase beyond [expr {$half - 85e-12}] 0.5]
destroy all
"

# assemble the deck
# Each tap comes from its own source through a tap buffer with the line's wires, and the buffers
# feed the core's own detectors, so every buffer and converter carries its load in the core.
set sources ""
foreach k {0 1 2 3 4} {
    append sources "xsource$k tap${k}_p tap${k}_n vdd ref_source fin=$fin swing=0.4 edge=60p duty={duty} delay={$k*line/4}
cw_tap${k}_p tap${k}_p 0 10f
cw_tap${k}_n tap${k}_n 0 10f
xbuffer$k tap${k}_p tap${k}_n buf${k}_p buf${k}_n vbn vdd 0 tap_buf
cw_buf${k}_p buf${k}_p 0 10f
cw_buf${k}_n buf${k}_n 0 10f
"
}
set body "
.include $root/bench/ref_source.spice
.param line=$half duty=0.5

* supply, bias and static inputs
vdd vdd 0 {vdd}
xbias vbn vlo vprobe vhi vdd vdd 0 dl_bias
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vctl_reset ctl_reset 0 0
vrst rst_n 0 {vdd}

* taps 0 to 4
$sources
* sampler, reference clock and tap flops as in the core
xdetect buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ ref_clk ref_hold_p ref_hold_n fb_hold_p fb_hold_n harm0 harm1 harm2 short vbn vdd 0 dll_detect

* pump and divider on the reference clock, vctl held as the loop capacitor holds it
xcp ref_hold_p ref_hold_n fb_hold_p fb_hold_n ref_clk vctl vprobe ctl_reset band0 band1 band2 vbn vdd 0 cp
vctl_source vdd vctl 1.1
xdiv ref_clk rst_n clk_logic vdd 0 tspc_div8
cw_clk_logic clk_logic 0 20f

* flag loads
* Each flag drives a stand-in for one flop data pin of the logic and 10 fF of wire.
"
foreach flag $flags {
    append body "x${flag}_n 0 $flag 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
x${flag}_p vdd $flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_$flag $flag 0 10f
"
}
foreach name $printed {
    append control "echo \"$name = \$${name}_text\"\n"
}
append body "
.options method=trap noinit klu
.control
set num_threads=1
$control
.endc
.end
"

# run the deck
set log [sim::run detector [sim::deck "Tap flop fault detection" $body {dll_detect}]]
set figures [sim::figures $log]
puts stderr "detector: simulation done"

# fetch one value from the log
proc value {name} {
    global figures
    if {![dict exists $figures $name]} {
        error "detector: no value $name in the log"
    }
    return [dict get $figures $name]
}

# decide whether a flag stayed low or high over the window
proc isLow {name flag} {
    global low
    return [expr {[value ${name}_${flag}_max] < $low}]
}
proc isHigh {name flag} {
    global high
    return [expr {[value ${name}_${flag}_min] > $high}]
}

# check that the skew search had its bracket
if {[value bracket_low] != 0 || [value bracket_high] != 1} {
    error "detector: the short flag reads [value bracket_low] with no shortfall and [value bracket_high] at 160 ps, so the skew is outside the search"
}
set skew [expr {[value skew_s] * 1e12}]
puts stderr "detector: skew [format %.1f $skew] ps"

# count flags in the lock cases
set falseFlags 0
foreach name {lock duty45 duty55} {
    foreach flag $flags {
        if {![isLow $name $flag]} {
            puts stderr "detector: $flag raised in case $name"
            incr falseFlags
        }
    }
}

# judge the harmonic case, whatever the short flag reads
set harmonic [expr {[isLow harmonic harm0] && [isHigh harmonic harm1] && [isLow harmonic harm2]}]
if {!$harmonic} {
    puts stderr "detector: three half periods did not read 010"
}

# judge both short cases
set short [expr {[isHigh shortfall short] && [isHigh beyond short]}]
if {!$short} {
    puts stderr "detector: a short line was not flagged"
}

# print the figures
sim::report harmonic_flag $harmonic %d
sim::report short_flag $short %d
sim::report false_flags $falseFlags %d
sim::report skew_ps $skew %.1f
sim::report tap1_lag_ps [value tap1_lag_ps] %.1f
