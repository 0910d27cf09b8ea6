# Interpolator bench

source [file join [file dirname [file normalize [info script]]] .. lib sim.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval pibench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cycles 3
    variable settle 1
    variable warmup 8
    variable steps 200
    variable loadCodes {0 4 16 32 48}
}

# give the mux selects and weight bits of one code
proc pibench::code_bits {code} {
    set phase [expr {$code / 8}]
    set step [expr {$code % 8}]
    if {$phase % 2 == 0} {
        set even [expr {$phase / 2}]
        set odd [expr {$phase / 2}]
        set units $step
    } else {
        set odd [expr {($phase - 1) / 2}]
        set even [expr {(($phase + 1) / 2) % 4}]
        set units [expr {8 - $step}]
    }
    set bits [dict create sel_even0 [expr {$even & 1}] sel_even1 [expr {$even >> 1}] \
        sel_odd0 [expr {$odd & 1}] sel_odd1 [expr {$odd >> 1}]]
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set bits weight$bit [expr {$bit < $units}]
    }
    return $bits
}

# write one source per code bit, stepping through the codes or held at code 0
proc pibench::code_sources {period vdd {static 0}} {
    variable cycles
    variable warmup
    set names {sel_even0 sel_even1 sel_odd0 sel_odd1}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend names weight$bit
    }
    set window [expr {$cycles * $period}]
    set edge 50e-12
    set text ""
    foreach name $names {
        set level [expr {[dict get [code_bits 0] $name] * $vdd}]
        if {$static} {
            append text "v$name $name 0 dc $level\n"
            continue
        }
        set points [list 0 $level]
        for {set code 1} {$code < 64} {incr code} {
            set next [expr {[dict get [code_bits $code] $name] * $vdd}]
            if {$next != $level} {
                set switch [expr {($warmup * $period) + $code * $window}]
                lappend points [expr {$switch - $edge / 2}] $level [expr {$switch + $edge / 2}] $next
                set level $next
            }
        }
        append text "v$name $name 0 pwl([join $points { }])\n"
    }
    return $text
}

# run one trial of the trim circuit and bring its tap 0 to tap 4 delay back as a vector
proc pibench::trial_delay {name period} {
    variable steps
    variable warmup
    set cycles $warmup
    set step [expr {$period / $steps}]
    set limit [expr {$period / ($steps + 1)}]
    return [string map [list @STEP@ $step @STOP@ [expr {$cycles * $period}] @LIMIT@ $limit \
        @EDGE@ [expr {$cycles - 1}] @NAME@ $name] {  tran @STEP@ @STOP@ 0 @LIMIT@
  let tap0 = v(tap0_p) - v(tap0_n)
  let tap4 = v(tap4_p) - v(tap4_n)
  meas tran edge0 when tap0=0 rise=@EDGE@
  meas tran edge4 when tap4=0 rise=1 from=$&edge0
  let found = edge4 - edge0
  set found = "$&found"
  setplot $scratch
  let @NAME@ = $found
  echo "trial @NAME@ $found"
}]
}

# describe the line, its bias and the interpolator with the given code bits
proc pibench::front {linePorts codeBits} {
    set nets {}
    foreach port $linePorts {
        lappend nets [expr {$port eq "vss" ? 0 : $port}]
    }
    return "
* line, with vctl held by a source referred to vdd
xbias vbn vlo vprobe vhi vdd vdd 0 dl_bias
xsource ref_p ref_n vdd ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xline [join $nets { }] dl_line
vcontrol vdd vctl dc 1.1
vband0 band0 0 dc 0
vband1 band1 0 dc 0
vband2 band2 0 dc 0

* code bits
$codeBits
* interpolator
xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ sel_even0 sel_even1 sel_odd0 sel_odd1 weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7
+ outp outn vbn vdd 0 pi
"
}

# describe the tap load check, with the interpolator alone and its taps at the crossing level
proc pibench::load_deck {vdd} {
    set text "
vsupply vdd 0 {vdd}
ibias vdd vbn 50u
xreference vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
"
    for {set tap 0} {$tap < 5} {incr tap} {
        append text "vtap${tap}_p tap${tap}_p 0 dc [expr {$vdd - 0.2}] ac 0.5\n"
        append text "vtap${tap}_n tap${tap}_n 0 dc [expr {$vdd - 0.2}] ac -0.5\n"
    }
    append text [code_sources 1e-9 $vdd 1]
    append text "xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ sel_even0 sel_even1 sel_odd0 sel_odd1 weight0 weight1 weight2 weight3 weight4 weight5 weight6 weight7
+ outp outn vbn vdd 0 pi
"
    return $text
}

# step the load check through codes that select and idle every tap
proc pibench::load_steps {vdd} {
    variable loadCodes
    set text ""
    foreach code $loadCodes {
        dict for {name bit} [code_bits $code] {
            append text "alter v$name dc = [expr {$bit * $vdd}]\n"
        }
        append text "ac lin 1 1e9 1e9\n"
        for {set tap 0} {$tap < 5} {incr tap} {
            append text "let load = imag(-i(vtap${tap}_p)) / (2 * 3.141592653589793 * 1e9 * 0.5)\n"
            append text "echo \"tap load code $code tap $tap \$&load\"\n"
        }
    }
    return $text
}

# write the control lines that pick a band and trim vsg for half a period
proc pibench::trim_script {trimPath period vdd} {
    set half [expr {$period / 2}]
    return "
* Trim on a second circuit without the converter, driver and flops. They do
* not load the taps and they cost half the run time.
source $trimPath
op
let lowest = v(vdd) - v(vhi)
let highest = v(vdd) - v(vlo)
set lowest = \"\$&lowest\"
set highest = \"\$&highest\"
echo \"window vsg from \$lowest to \$highest\"

* keep the search state in a plot of its own, since every tran opens a new one
setplot new
set scratch = \$curplot

* scan the bands from the fastest for one whose slow end reaches half a period
let band = 0
let chosen = -1
let searching = 1
while searching > 0
  let bit2 = floor(band / 4)
  let bit1 = floor((band - 4 * bit2) / 2)
  let bit0 = band - 4 * bit2 - 2 * bit1
  let level0 = bit0 * $vdd
  let level1 = bit1 * $vdd
  let level2 = bit2 * $vdd
  alter vband0 dc = \$&level0
  alter vband1 dc = \$&level1
  alter vband2 dc = \$&level2
  alter vcontrol dc = \$lowest
[trial_delay slowest $period]
  if slowest >= $half
    alter vcontrol dc = \$highest
[trial_delay fastest $period]
    if fastest <= $half
      let chosen = band
    end
    let searching = 0
  end
  if chosen < 0
    let band = band + 1
  end
  if band > 7
    let searching = 0
  end
end
if chosen < 0
  echo \"trim error: no band reaches half a period\"
  quit 1
end

* close in on half a period by regula falsi with the Illinois step
let slow_vsg = \$lowest
let slow_error = slowest - $half
let fast_vsg = \$highest
let fast_error = fastest - $half
let side = 0
let trials = 0
while trials < 5
  let trials = trials + 1
  let vsg = fast_vsg - fast_error * (fast_vsg - slow_vsg) / (fast_error - slow_error)
  alter vcontrol dc = \$&vsg
[trial_delay delay $period]
  let residual = delay - $half
  if residual > 0
    let slow_vsg = vsg
    let slow_error = residual
    if side > 0
      let fast_error = fast_error / 2
    end
    let side = 1
  else
    let fast_vsg = vsg
    let fast_error = residual
    if side < 0
      let slow_error = slow_error / 2
    end
    let side = -1
  end
  if abs(residual) < 0.05e-12
    let trials = 5
  end
end
set level0 = \"\$&level0\"
set level1 = \"\$&level1\"
set level2 = \"\$&level2\"
set vsg = \"\$&vsg\"
let residual_ps = residual * 1e12
echo \"trim_band = \$&chosen\"
echo \"trim_vsg = \$vsg\"
echo \"trim_residual_ps = \$&residual_ps\"

* go back to the whole bench with the trimmed line
setcirc 2
alter vband0 dc = \$level0
alter vband1 dc = \$level1
alter vband2 dc = \$level2
alter vcontrol dc = \$vsg
"
}

# read the corner
set corner [sim::corner]
set cornerName [dict get $corner name]
set vdd [dict get $corner vdd]
set fin [dict get $corner fin]
set period [expr {1.0 / $fin}]
set half [expr {$period / 2}]
set dir [dict get $corner dir]
set step [expr {$period / $pibench::steps}]
puts stderr "pi: corner $cornerName, vdd $vdd V, fin [format %.0f [expr {$fin / 1e6}]] MHz"

# Keep the step limit just off the period. With exactly 200 steps a cycle the
# steps land on the reference source's own breakpoints and ngspice can stop
# with a timestep too small.
set stepLimit [expr {$period / ($pibench::steps + 1)}]

# check that the line and the converter are in the netlist
set in [open [sim::env SIGNOFF_NETLIST]]
set netlist [read $in]
close $in
foreach cell {pi tx_drv c2c dl_stage dl_bias tap_buf} {
    if {![regexp -nocase "(?m)^\\.subckt\\s+$cell\\s" $netlist]} {
        error "pi: the netlist has no $cell, so list it in the bench cells"
    }
}
if {![regexp -nocase {(?m)^\.subckt\s+c2c\s+inp\s+inn\s+out\s+vbn\s+vdd\s+vss\s*$} $netlist]} {
    error "pi: c2c no longer has the ports inp inn out vbn vdd vss"
}
set linePath [file join $pibench::root analog top dl_line.spice]

# read the line's ports so that its nets keep their own names
set in [open $linePath]
set text [read $in]
close $in
if {![regexp -nocase {(?m)^\.subckt\s+dl_line\s+([^\n]*(?:\n\+[^\n]*)*)} $text -> ports]} {
    error "pi: no dl_line subcircuit in $linePath"
}
set linePorts [regexp -all -inline {\S+} [string map {+ " "} $ports]]
set known {ref_p ref_n vctl band0 band1 band2 vbn vdd vss}
for {set tap 0} {$tap < 5} {incr tap} {
    lappend known tap${tap}_p tap${tap}_n buf${tap}_p buf${tap}_n
}
foreach port $linePorts {
    if {$port ni $known} {
        error "pi: dl_line has a port $port that this bench does not know"
    }
}

# assemble the decks
set stop [expr {($pibench::warmup + 64 * $pibench::cycles) * $period}]
set wave [file join $dir pi_wave.txt]
set trimPath [file join $dir pi_trim.spice]
set loadPath [file join $dir pi_load.spice]
set top "
.include [file join $pibench::here ref_source.spice]
.param fin=$fin
.options method=trap klu
vsupply vdd 0 {vdd}
"
set body "$top
.include [file join [sim::env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
[pibench::front $linePorts [pibench::code_sources $period $vdd]]
* converter, driver and flops
xconverter outp outn converted vbn vdd 0 c2c
xdriver converted tx_clk vdd 0 tx_drv
"
for {set flop 0} {$flop < 4} {incr flop} {
    append body "xflop$flop tx_clk 0 0 0 vdd vdd q$flop sky130_fd_sc_hd__dfxtp_1\n"
}
append body "
.save v(tap0_p) v(tap0_n) v(tap1_p) v(tap1_n) v(tap2_p) v(tap2_n) v(tap3_p) v(tap3_n) v(tap4_p) v(tap4_n) v(tx_clk)
.control
set num_threads=1
[pibench::trim_script $trimPath $period $vdd]
* run every code in one transient
tran $step $stop 0 $stepLimit
let tap0 = v(tap0_p) - v(tap0_n)
let tap1 = v(tap1_p) - v(tap1_n)
let tap2 = v(tap2_p) - v(tap2_n)
let tap3 = v(tap3_p) - v(tap3_n)
let tap4 = v(tap4_p) - v(tap4_n)
let clock = v(tx_clk)
set wr_singlescale
set wr_vecnames
wrdata $wave tap0 tap1 tap2 tap3 tap4 clock

* check the tap load with each tap selected and idle
source $loadPath
[pibench::load_steps $vdd]
quit
.endc
.end
"

# write the trim and load circuits that the main deck sources
set trimBody "$top
[pibench::front $linePorts [pibench::code_sources $period $vdd 1]]
.save v(vdd) v(vlo) v(vhi) v(tap0_p) v(tap0_n) v(tap4_p) v(tap4_n)
"
foreach {path title text} [list $trimPath "Interpolator bench trim circuit" $trimBody \
        $loadPath "Interpolator bench tap load circuit" [pibench::load_deck $vdd]] {
    set out [open $path w]
    puts $out [sim::deck $title $text {dl_line}]
    close $out
}
set deck [sim::deck "Interpolator bench" $body {dl_line}]

# run the trim and all 64 codes in one ngspice process
puts stderr "pi: 64 codes, $pibench::cycles cycles each after $pibench::warmup, [format %.0f [expr {$stop * 1e9}]] ns"
file delete $wave
set log [sim::run pi $deck]
set data [sim::wrdata $wave]
set times [dict get $data time]
puts stderr "pi: [llength $times] time points"
set trim {}
foreach name {trim_band trim_vsg trim_residual_ps} {
    if {![regexp "(?m)^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "pi: the log has no $name"
    }
    dict set trim $name $value
}
puts stderr "pi: line trimmed in band [dict get $trim trim_band] at vsg [format %.4f [dict get $trim trim_vsg]] V,\
    [format %.2f [dict get $trim trim_residual_ps]] ps from half a period"

# read the tap load of every tap at every checked code
set loads [dict create]
foreach {all code tap value} [regexp -all -inline {(?m)^tap load code (\d+) tap (\d+) (\S+)} $log] {
    if {![string is double -strict $value]} {
        error "pi: tap load at code $code, tap $tap is not a number: $value"
    }
    dict set loads $tap $code $value
}
for {set tap 0} {$tap < 5} {incr tap} {
    foreach code $pibench::loadCodes {
        if {![dict exists $loads $tap $code]} {
            error "pi: no tap load for tap $tap at code $code"
        }
    }
}
set selected {}
set idle {}
set loadSpread 0.0
for {set tap 1} {$tap < 5} {incr tap} {
    set values {}
    foreach code $pibench::loadCodes {
        set bits [pibench::code_bits $code]
        set even [expr {[dict get $bits sel_even0] + 2 * [dict get $bits sel_even1]}]
        set odd [expr {[dict get $bits sel_odd0] + 2 * [dict get $bits sel_odd1]}]
        if {$tap % 2 == 0} {
            set used [expr {($tap == 2) == ($even % 2 == 1)}]
        } else {
            set used [expr {($tap == 3) == ($odd % 2 == 1)}]
        }
        set value [dict get $loads $tap $code]
        lappend values $value
        if {$used} {
            lappend selected $value
        } else {
            lappend idle $value
        }
    }
    set loadSpread [expr {max($loadSpread, [::tcl::mathfunc::max {*}$values] - [::tcl::mathfunc::min {*}$values])}]
}
set dummy [dict get $loads 0 0]
puts stderr "pi: tap load at the crossing, [llength $selected] selected and [llength $idle] idle cases"

# find the edges
set references [measure::crossings $times [dict get $data tap0] 0 rise]
set tapEdges {}
for {set tap 1} {$tap < 5} {incr tap} {
    lappend tapEdges [measure::crossings $times [dict get $data tap$tap] 0 rise]
}
set clock [dict get $data clock]
set rises [measure::crossings $times $clock [expr {$vdd / 2}] rise]
set falls [measure::crossings $times $clock [expr {$vdd / 2}] fall]

# measure every code window
set phases {}
set duties {}
set tapPhases [lrepeat 4 {}]
for {set code 0} {$code < 64} {incr code} {
    set start [expr {($pibench::warmup + $code * $pibench::cycles + $pibench::settle) * $period}]
    set end [expr {($pibench::warmup + ($code + 1) * $pibench::cycles) * $period}]
    lappend phases [measure::window_phase $references $rises $start $end $period]
    lappend duties [measure::duty $rises $falls $start $end $period]
    for {set tap 1} {$tap < 5} {incr tap} {
        lset tapPhases [expr {$tap - 1}] end+1 \
            [measure::window_phase $references [lindex $tapEdges [expr {$tap - 1}]] $start $end $period]
    }
}

# tap timing against tap 0, and its spread over the codes
set tapShift 0.0
set tapMeans {}
foreach list $tapPhases {
    set tapShift [expr {max($tapShift, [measure::spread $list])}]
    lappend tapMeans [measure::mean $list]
}
set lineError [expr {abs([lindex $tapMeans 3] - $half)}]

# pulse widths over the whole run after warm-up, code steps included
set begin [expr {$pibench::warmup * $period}]
set laterRises {}
foreach rise $rises {
    if {$rise > $begin} {
        lappend laterRises $rise
    }
}
set laterFalls {}
foreach fall $falls {
    if {$fall > [lindex $laterRises 0]} {
        lappend laterFalls $fall
    }
}
set widths [measure::pulse_widths $laterRises $laterFalls]
set narrowest [expr {min([::tcl::mathfunc::min {*}[dict get $widths high]], [::tcl::mathfunc::min {*}[dict get $widths low]])}]

# judge the 64 phases
set monotonic [measure::monotonic $phases $period]
set inl [measure::inl $phases $period]
set dnl [measure::dnl $phases $period]
set advance {}
foreach code {16 32 48} {
    lappend advance $code [expr {fmod([lindex $phases $code] - [lindex $phases 0] + 2 * $period, $period)}]
}

# print the figures
sim::report monotonic $monotonic %d
sim::report inl_ps [expr {$inl * 1e12}] %.2f
sim::report dnl_ps [expr {$dnl * 1e12}] %.2f
sim::report lsb_ps [expr {$period / 64 * 1e12}] %.2f
sim::report pulse_min_ps [expr {$narrowest * 1e12}] %.1f
sim::report duty_min_pct [::tcl::mathfunc::min {*}$duties] %.2f
sim::report duty_max_pct [::tcl::mathfunc::max {*}$duties] %.2f
sim::report phase_code0_ps [expr {[lindex $phases 0] * 1e12}] %.1f
foreach {code value} $advance {
    sim::report advance_code${code}_ps [expr {$value * 1e12}] %.1f
}
sim::report tap_shift_ps [expr {$tapShift * 1e12}] %.2f
sim::report line_error_ps [expr {$lineError * 1e12}] %.2f
sim::report cin_selected_ff [expr {[measure::mean $selected] * 1e15}] %.3f
sim::report cin_idle_ff [expr {[measure::mean $idle] * 1e15}] %.3f
sim::report cin_dummy_ff [expr {$dummy * 1e15}] %.3f
sim::report cin_spread_ff [expr {$loadSpread * 1e15}] %.4f
sim::report trim_band [dict get $trim trim_band] %d
sim::report trim_vsg_v [dict get $trim trim_vsg] %.4f
sim::report trim_residual_ps [expr {abs([dict get $trim trim_residual_ps])}] %.2f
set table {}
for {set code 0} {$code < 64} {incr code} {
    lappend table [format "%d:%.1f" $code [expr {[lindex $phases $code] * 1e12}]]
}
puts stderr "pi: phase of each code (ps) [join $table { }]"
set table {}
for {set tap 1} {$tap < 5} {incr tap} {
    lappend table [format "tap%d %.1f" $tap [expr {[lindex $tapMeans [expr {$tap - 1}]] * 1e12}]]
}
puts stderr "pi: mean tap timing after tap 0 (ps) [join $table {, }]"
