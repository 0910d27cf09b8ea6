# Logic clock divider

source [file join [file dirname [info script]] .. lib sim.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]

# choose the runs
# The row reads the input frequency alone. The check above the range forms the bench
# divider_margin, which no row reads.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "input"}]
if {$mode ni {input margin}} {
    puts stderr "divider: unknown mode $mode, expected input or margin"
    exit 1
}

# read the corner
set corner [sim::corner]
set vdd [dict get $corner vdd]
set fin [dict get $corner fin]
set dir [dict get $corner dir]
set root [file dirname [file dirname [file normalize [info script]]]]
set margins {1200e6 1600e6}
if {$mode eq "input"} {
    set frequencies [list $fin]
    puts stderr "divider: corner [dict get $corner name], vdd $vdd, fin [expr {$fin / 1e6}] MHz"
} else {
    set frequencies $margins
    puts stderr "divider: corner [dict get $corner name], vdd $vdd, [join [lmap value $margins {expr {$value / 1e6}}] { and }] MHz"
}
set outputCycles 5
set releaseCycles 3.3

# write one transient per frequency
set control ""
set index 0
foreach frequency $frequencies {
    set period [expr {1.0 / $frequency}]
    set release [expr {$releaseCycles * $period}]
    set stop [expr {$release + ($outputCycles + 2.5) * 8 * $period}]
    set step [expr {$period / 100.0}]
    append control "
alterparam fin=$frequency
alterparam release=$release
reset
tran $step $stop
wrdata $dir/divider_$index.txt v(clk) v(clk_logic)
"
    if {$mode eq "input"} {
        append control "meas tran supply avg i(vdivider) from=$release to=$stop
let current = -supply * 1e6
echo \"current_ua = \$&current\"
"
    }
    append control "destroy all\n"
    incr index
}

# assemble the deck
set body "
.include $root/bench/ref_source.spice
.param fin=$fin release=10n

* supplies, the divider alone on vdivider
vdivider vdd 0 {vdd}
vaux aux 0 {vdd}

* bias, with the line at the fast end of the window
xbias vbn vlo vprobe vhi aux aux 0 dl_bias

* reference buffer, next stage, tap buffer and converter
xsource source_p source_n aux ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xbuffer source_p source_n tap0_p tap0_n vlo 0 0 0 vbn aux 0 dl_stage
xnext tap0_p tap0_n tap1_p tap1_n vlo 0 0 0 vbn aux 0 dl_stage
xtap tap0_p tap0_n buffer_p buffer_n vbn aux 0 tap_buf
xconvert buffer_p buffer_n clk vbn aux 0 c2c

* reference clock load
* Stand-in gates for the clock inputs of the sampler, the pump and the tap flops, with the core's wire.
xclkload_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1
xclkload_p aux clk aux aux sky130_fd_pr__pfet_01v8 w=8.04 l=0.15 ad=2.33 as=2.33 pd=16.66 ps=16.66
cw_clk clk 0 20f

* reset from the logic
vreset rst_n 0 pwl(0 0 {release} 0 {release+100p} {vdd})

* divider and its load
* Stand-in gates for the window monitor's clock and four logic flop clock pins, with the core's wire.
xdivider clk rst_n clk_logic vdd 0 tspc_div8
xlogic_n 0 clk_logic 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.78 ps=4.78
xlogic_p aux clk_logic aux aux sky130_fd_pr__pfet_01v8 w=3.56 l=0.15 ad=1.03 as=1.03 pd=7.7 ps=7.7
cw_clk_logic clk_logic 0 20f

* start the line stages from their levels with the source low
* The operating point of the two line stages does not converge directly at the slow cold corner without this guess.
.nodeset v(tap0_p)={vdd-0.4} v(tap0_n)={vdd} v(tap1_p)={vdd-0.4} v(tap1_n)={vdd}

.options method=trap noinit klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$control
.endc
.end
"

# run the deck
set log [sim::run divider [sim::deck "Logic clock divider" $body]]
set figures [sim::figures $log]
puts stderr "divider: simulation done"

# read one waveform file and count its cycles
proc divide {index frequency} {
    global dir vdd releaseCycles outputCycles
    set path [file join $dir divider_$index.txt]
    set data [sim::wrdata $path]
    foreach name {time v(clk) v(clk_logic)} {
        if {![dict exists $data $name]} {
            error "divider: $path has no vector $name"
        }
    }
    set result [measure::count_cycles [dict get $data time] [dict get $data v(clk)] [dict get $data v(clk_logic)] \
        [expr {$vdd / 2.0}] [expr {$releaseCycles / $frequency}] $outputCycles]
    puts stderr "divider: counts [lindex $result 0] at [expr {$frequency / 1e6}] MHz"
    return $result
}

# judge the margin frequencies
if {$mode eq "margin"} {
    set maxOk 0
    set index 0
    foreach frequency $margins {
        lassign [divide $index $frequency] marginCounts marginDuties marginQuiet
        if {[measure::furthest $marginCounts 8] != 8 || !$marginQuiet} {
            break
        }
        set maxOk [expr {$frequency / 1e6}]
        incr index
    }
    sim::report max_ok_mhz $maxOk %.0f
    exit 0
}

# judge the input frequency and print the figures
lassign [divide 0 $fin] counts duties quiet
set ratio [measure::furthest $counts 8]
if {![dict exists $figures current_ua]} {
    error "divider: no supply current in the log"
}
sim::report ratio $ratio %d
sim::report duty_pct [measure::mean $duties] %.1f
sim::report reset_quiet $quiet %d
sim::report current_ua [dict get $figures current_ua] %.1f
