# Delay line tuning bench

source [file join [file dirname [file normalize [info script]]] .. lib sim.tcl]

set skew 80e-12
set lockFrequency 800e6
set bandCount 8
set stepsPerCycle 100
set cycles 6

# choose the runs
# The bands and the probe point serve the rows. The trim to half a period, the phases, the gain,
# the supply step and the drift form the bench line_trim, which no row reads.
set mode [expr {$argc > 0 ? [lindex $argv 0] : "bands"}]
if {$mode ni {bands trim}} {
    puts stderr "line: unknown mode $mode, expected bands or trim"
    exit 1
}

# read the corner
set corner [sim::corner]
set cornerName [dict get $corner name]
set vdd [dict get $corner vdd]
puts stderr "line: corner $cornerName, vdd $vdd V, [dict get $corner temp] C"

# choose the tap loads
# The interpolator loads every tap with its own mux inputs when it exists. Until then each tap drives two stand-in mux pairs of the sizes the interpolator was given.
set piPath [file join $sim::root analog pi.spice]
set netlistText [read [set channel [open [sim::env SIGNOFF_NETLIST]]]]
close $channel
if {[file readable $piPath]} {
    set tapLoad pi
    set piInclude [expr {[regexp -nocase {\.subckt\s+pi\s} $netlistText] ? "" : ".include $piPath"}]
    puts stderr "line: taps loaded by the interpolator in analog/pi.spice"
} else {
    set tapLoad standin
    set piInclude ""
    puts stderr "line: taps loaded by stand-in mux pairs (no analog/pi.spice yet)"
}

# build the circuit part of the deck
proc circuit {tapLoad piInclude} {
    set text "
.include [file join $sim::root bench ref_source.spice]
$piInclude
.param fin=800e6 vsg=1.1 b0=0 b1=0 b2=0

* supplies, the line and the bias on their own meters
vsupply vdd 0 {vdd}
vline_meter vdd vdd_line 0
vbias_meter vdd vdd_bias 0
ven en 0 {vdd}

* bias and control, vctl held a fixed voltage below vdd as the loop capacitor does
xbias vbn vlo vprobe vhi en vdd_bias 0 dl_bias
vctl_source vdd vctl {vsg}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}

* reference and line
xsource ref_p ref_n vdd ref_source fin={fin} swing=0.4 edge=60p duty=0.5 delay=0
xline ref_p ref_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ buf0_p buf0_n buf1_p buf1_n buf2_p buf2_n buf3_p buf3_n buf4_p buf4_n
+ vctl band0 band1 band2 vbn vdd_line 0 dl_line

* buffer loads, a converter input and a sampler input estimated at 10 fF a side
"
    for {set tap 0} {$tap < 5} {incr tap} {
        append text "cload${tap}_p buf${tap}_p 0 10f\ncload${tap}_n buf${tap}_n 0 10f\n"
    }
    if {$tapLoad eq "pi"} {
        append text "
* interpolator at code 0 on its own supply, output into a converter-sized load
vpi_meter vdd vdd_pi 0
xpi tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n
+ 0 0 0 0 0 0 0 0 0 0 0 0 pi_p pi_n vbn vdd_pi 0 pi
cpi_p pi_p 0 10f
cpi_n pi_n 0 10f
"
    } else {
        append text "
* stand-in mux pairs, two on every tap, each 2/0.15 um with a 100 uA tail
.subckt mux_standin inp inn vbn vdd vss
xinp vdd inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn vdd inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"
        for {set tap 0} {$tap < 5} {incr tap} {
            foreach pair {a b} {
                append text "xmux${tap}$pair tap${tap}_p tap${tap}_n vbn vdd 0 mux_standin\n"
            }
        }
    }
    append text ".options method=trap\n"
    return $text
}

# set the band bits
proc bandBits {band} {
    set text ""
    foreach bit {0 1 2} {
        append text "alterparam b$bit=[expr {($band >> $bit) & 1}]\n"
    }
    return $text
}

# run one transient at the frequency in fv and measure D, swing and current
# Rising and falling crossings of three cycles after two settling cycles are averaged.
proc transient {} {
    return [string map [list STEPS $::stepsPerCycle CYCLES $::cycles] {
let fin_now = $fv
alterparam fin=$fv
reset
option temp=$tempc
let step = 1/fin_now/STEPS
let stop = CYCLES/fin_now
set stepv = "$&step"
set stopv = "$&stop"
tran $stepv $stopv
let stop = $stopv
let dtap0 = v(tap0_p)-v(tap0_n)
let dtap4 = v(tap4_p)-v(tap4_n)
let period = 1/$fv
let total = 0
foreach cycle 2 3 4
  let start = $cycle*period
  let rise0 = -1
  let rise4 = -1
  let fall0 = -1
  let fall4 = -1
  meas tran rise0 when dtap0=0 rise=1 td=$&start
  meas tran rise4 when dtap4=0 rise=1 td=$&rise0
  meas tran fall0 when dtap0=0 fall=1 td=$&start
  meas tran fall4 when dtap4=0 fall=1 td=$&fall0
  let total = total+rise4-rise0+fall4-fall0
end
let delay = total/6
let settled = 2*period
let top = 0
let bottom = 0
let current = 0
let tailmin = 0
meas tran top max v(tap4_p) from=$&settled to=$&stop
meas tran bottom min v(tap4_p) from=$&settled to=$&stop
meas tran current avg i(vline_meter) from=$&settled to=$&stop
meas tran tailmin min v(xline.xs2.tail) from=$&settled to=$&stop
let swing = top-bottom
set dv = "$&delay"
set sv = "$&swing"
set iv = "$&current"
set tv = "$&tailmin"
}]
}

# converge on the lock frequency of the line in three or four passes
# Passes after the second are secant steps on 2 f D - 1 = 0, because D itself moves with the input frequency.
proc lockPoint {tag} {
    set text {
let next = 1/(2*$dg )
set fv = "$&next"
}
    append text [transient]
    append text {
set f1 = $fv
set d1 = $dv
let next = 1/(2*$d1 )
set fv = "$&next"
}
    append text [transient]
    append text {
let h1 = 2*$f1 * $d1 - 1
let h2 = 2*$fv * $dv - 1
let next = 1/(2*$dv )
if abs(h2-h1) > 1e-6
  let next = $fv - h2*($fv - $f1 )/(h2-h1)
end
if next > 1.3*$fv
  let next = 1.3*$fv
end
if next < 0.7*$fv
  let next = 0.7*$fv
end
set f2 = $fv
set d2 = $dv
set fv = "$&next"
}
    append text [transient]
    append text {
let h2 = 2*$f2 * $d2 - 1
let h3 = 2*$fv * $dv - 1
if abs(h3) > 0.005
  let next = 1/(2*$dv )
  if abs(h3-h2) > 1e-6
    let next = $fv - h3*($fv - $f2 )/(h3-h2)
  end
  set fv = "$&next"
}
    append text [transient]
    append text "end\n"
    append text "echo \"line_point $tag \$fv \$dv \$sv \$iv \$tv\"\nset dg = \$dv\n"
    return $text
}

# measure at 800 MHz at the vsg in xv
proc fixedPoint {tag} {
    set text "set fv = $::lockFrequency\nalterparam vsg=\$xv\n"
    append text [transient]
    append text "echo \"line_fixed $tag \$xv \$dv \$sv \$iv\"\n"
    return $text
}

# assemble the control section
set tempc [dict get $corner temp]
set control "
.control
set num_threads=1
set tempc = $tempc
op
let vsg_low = v(vdd)-v(vlo)
let vsg_high = v(vdd)-v(vhi)
let vsg_probe = v(vdd)-v(vprobe)
let bias_current = i(vbias_meter)
set vsglo = \"\$&vsg_low\"
set vsghi = \"\$&vsg_high\"
set vsgpr = \"\$&vsg_probe\"
echo \"line_window \$vsglo \$vsghi \$&bias_current \$vsgpr\"
"

# sweep every band at both window edges
append control "set trim_band = 0\nset dg = 450e-12\n"
for {set band 0} {$band < $bandCount} {incr band} {
    append control [bandBits $band]
    append control "alterparam vsg=\$vsglo\n"
    append control [lockPoint "$band low"]
    append control "if \$dv < [expr {0.5 / $lockFrequency - $skew}]\n  set trim_band = $band\nend\n"
    if {$band == 0} {
        append control "set dlo = \$dv\nset dlo0 = \$dv\nlet next = 1.7*\$dv\nset dg = \"\$&next\"\n"
    } else {
        append control "let next = \$dhi * \$dv / \$dlo\nset dlo = \$dv\nset dg = \"\$&next\"\n"
    }
    append control "alterparam vsg=\$vsghi\n"
    append control [lockPoint "$band high"]
    append control "set dhi = \$dv\nlet next = 1.1*\$dlo\nset dg = \"\$&next\"\n"
}

# measure the fastest band at the probe voltage, where the band search decides
append control [bandBits 0]
append control "alterparam vsg=\$vsgpr\nset dg = \$dlo0\n"
append control [lockPoint "0 probe"]

# trim the searched band to half a period at 800 MHz by regula falsi on vsg
set target [expr {0.5 / $lockFrequency}]
set trimControl "
echo \"line_trim_band \$trim_band\"
"
for {set band 0} {$band < $bandCount} {incr band} {
    append trimControl "if \$trim_band = $band\n[bandBits $band]end\n"
}
append trimControl "set xv = \$vsglo\n[fixedPoint trim_low]set xa = \$xv\nset da = \$dv\n"
append trimControl "set xv = \$vsghi\n[fixedPoint trim_high]set xb = \$xv\nset db = \$dv\n"
append trimControl "
set side = 0
repeat 8
  let ea = \$da - $target
  let eb = \$db - $target
  set eav = \"\$&ea\"
  let next = \$xa - ea*(\$xb - \$xa )/(eb-ea)
  if next > \$vsglo + 0.05
    let next = \$vsglo + 0.05
  end
  if next < \$vsghi - 0.05
    let next = \$vsghi - 0.05
  end
  set xv = \"\$&next\"
[fixedPoint trim]
  let ex = \$dv - $target
  if abs(ex) < 0.2e-12
    break
  end
  if ex*(\$eav ) > 0
    set xa = \$xv
    set da = \$dv
    if \$side = 1
      let half = $target+(\$db - $target)/2
      set db = \"\$&half\"
    end
    set side = 1
  else
    set xb = \$xv
    set db = \$dv
    if \$side = 2
      let half = $target+(\$da - $target)/2
      set da = \"\$&half\"
    end
    set side = 2
  end
end
set xlock = \$xv
"

# measure the phases at the trimmed point
append trimControl {
let p0 = -1
let p1 = -1
let p2 = -1
let p3 = -1
let p4 = -1
let p5 = -1
let p6 = -1
let p7 = -1
let p8 = -1
let dtap1 = v(tap1_p)-v(tap1_n)
let dtap2 = v(tap2_p)-v(tap2_n)
let dtap3 = v(tap3_p)-v(tap3_n)
let start = 2*period
meas tran p0 when dtap4=0 fall=1 td=$&start
meas tran p1 when dtap1=0 rise=1 td=$&p0
meas tran p2 when dtap2=0 rise=1 td=$&p1
meas tran p3 when dtap3=0 rise=1 td=$&p2
meas tran p4 when dtap4=0 rise=1 td=$&p3
meas tran p5 when dtap1=0 fall=1 td=$&p4
meas tran p6 when dtap2=0 fall=1 td=$&p5
meas tran p7 when dtap3=0 fall=1 td=$&p6
meas tran p8 when dtap4=0 fall=1 td=$&p7
echo "line_phases $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&p8"
let buffer_top = 0
let buffer_bottom = 0
meas tran buffer_top max v(buf4_p) from=$&start to=$&stop
meas tran buffer_bottom min v(buf4_p) from=$&start to=$&stop
let buffer_swing = buffer_top-buffer_bottom
echo "line_buffer $&buffer_swing"
}

# measure the gain and the supply step at the trimmed point
append trimControl "
let next = \$xlock - 0.01
set xv = \"\$&next\"
[fixedPoint gain_up]
let next = \$xlock + 0.01
set xv = \"\$&next\"
[fixedPoint gain_down]
set xv = \$xlock
alterparam vdd=[expr {$vdd * 1.01}]
[fixedPoint supply_step]
alterparam vdd=$vdd
"

# measure the temperature drift of a middle band at the probe voltage at the typical corner
if {$cornerName eq "tt"} {
    append trimControl [bandBits 4]
    append trimControl "alterparam vsg=\$vsgpr\nset dg = 620e-12\n"
    foreach temperature {27 -40 125} {
        append trimControl "set tempc = $temperature\n[lockPoint "drift $temperature"]"
    }
    append trimControl "set tempc = $tempc\n"
}
if {$mode eq "trim"} {
    append control $trimControl
}
append control ".endc\n"

# run the corner in one ngspice process
if {$mode eq "trim"} {
    puts stderr "line: sweeping $bandCount bands, then trimming to half a period at [expr {$lockFrequency / 1e6}] MHz"
} else {
    puts stderr "line: sweeping $bandCount bands and band 0 at the probe voltage"
}
set log [sim::run line [sim::deck "Delay line tuning" "[circuit $tapLoad $piInclude]$control" {dl_line}]]

# collect the tagged lines
set points [dict create]
set fixed [dict create]
set window {}
set trimBand ""
set phases {}
set bufferSwing ""
set drift [dict create]
foreach line [split $log \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        line_window { set window [lrange $words 1 4] }
        line_trim_band { set trimBand [lindex $words 1] }
        line_phases { set phases [lrange $words 1 end] }
        line_buffer { set bufferSwing [lindex $words 1] }
        line_point {
            lassign $words - first second frequency delay swing current tail
            if {$first eq "drift"} {
                dict set drift $second [list $frequency $delay]
            } else {
                dict set points $first $second [list $frequency $delay $swing $current $tail]
            }
        }
        line_fixed {
            lassign $words - tag vsg delay swing current
            dict set fixed $tag [list $vsg $delay $swing $current]
        }
    }
}

# check that every value is there and is a number
proc number {value what} {
    if {![string is double -strict $value]} {
        puts stderr "line: no value for $what"
        exit 1
    }
    return $value
}
if {[llength $window] != 4} {
    puts stderr "line: the run did not report the window (log in [sim::env SIGNOFF_DIR])"
    exit 1
}
if {$mode eq "trim" && ([llength $phases] != 9 || $trimBand eq "")} {
    puts stderr "line: the run did not report the trim band or the phases (log in [sim::env SIGNOFF_DIR])"
    exit 1
}
lassign $window vsgLow vsgHigh biasCurrent vsgProbe
number $vsgLow "the window low edge"
number $vsgHigh "the window high edge"
puts stderr "line: window vsg [format %.3f $vsgLow] V to [format %.3f $vsgHigh] V"

# check that each band point sits at its own lock frequency
set delayLow {}
set delayHigh {}
set tailMinimum {}
set ratios {}
for {set band 0} {$band < $bandCount} {incr band} {
    foreach edge {low high} {
        if {![dict exists $points $band $edge]} {
            puts stderr "line: band $band has no $edge point"
            exit 1
        }
        lassign [dict get $points $band $edge] frequency delay
        number $frequency "band $band $edge frequency"
        number $delay "band $band $edge delay"
        set mismatch [expr {abs(2.0 * $frequency * $delay - 1.0)}]
        if {$mismatch > 0.03} {
            puts stderr "line: band $band $edge ran [format %.1f [expr {$mismatch * 100}]] % away from its lock frequency"
            exit 1
        }
    }
    set low [lindex [dict get $points $band low] 1]
    set high [lindex [dict get $points $band high] 1]
    if {$high <= $low} {
        puts stderr "line: band $band does not slow down towards vhi"
        exit 1
    }
    lappend delayLow $low
    lappend delayHigh $high
    lappend tailMinimum [number [lindex [dict get $points $band high] 4] "band $band tail voltage"]
    lappend ratios [expr {$high / $low}]
    puts stderr [format "line: band %d  D %.1f to %.1f ps  %.1f to %.1f MHz  ratio %.3f" \
        $band [expr {$low * 1e12}] [expr {$high * 1e12}] \
        [expr {0.5e-6 / $high}] [expr {0.5e-6 / $low}] [expr {$high / $low}]]
}

# derive the band figures
set fLow [expr {0.5e-6 / [lindex $delayHigh end]}]
if {![dict exists $points 0 probe]} {
    puts stderr "line: band 0 has no point at the probe voltage"
    exit 1
}
lassign [dict get $points 0 probe] probeFrequency probeDelay
number $probeDelay "band 0 delay at the probe voltage"
if {abs(2.0 * $probeFrequency * $probeDelay - 1.0) > 0.03} {
    puts stderr "line: band 0 at the probe voltage ran away from its lock frequency"
    exit 1
}
set fHigh [expr {0.5e-6 / ($probeDelay + $skew)}]
set overlap 1e9
set steps {}
for {set band 0} {$band < $bandCount - 1} {incr band} {
    set fasterLow [expr {0.5 / [lindex $delayHigh $band]}]
    set slowerHigh [expr {0.5 / [lindex $delayLow [expr {$band + 1}]]}]
    set shared [expr {100.0 * ($slowerHigh - $fasterLow) / $fasterLow}]
    set overlap [expr {min($overlap, $shared)}]
    lappend steps [expr {[lindex $delayLow [expr {$band + 1}]] / [lindex $delayLow $band]}]
}
set span [expr {[lindex $delayHigh end] / [lindex $delayLow 0]}]

# report the band figures
sim::report f_low_mhz $fLow %.1f
sim::report f_high_mhz $fHigh %.1f
sim::report overlap_pct $overlap %.1f
sim::report band_span_ratio $span %.3f
sim::report tuning_ratio_min [tcl::mathfunc::min {*}$ratios] %.3f
sim::report band_step_max_pct [expr {100.0 * ([tcl::mathfunc::max {*}$steps] - 1)}] %.1f
sim::report band_step_min_pct [expr {100.0 * ([tcl::mathfunc::min {*}$steps] - 1)}] %.1f
for {set band 0} {$band < $bandCount} {incr band} {
    sim::report band${band}_delay_vlo_ps [expr {[lindex $delayLow $band] * 1e12}] %.1f
    sim::report band${band}_delay_vhi_ps [expr {[lindex $delayHigh $band] * 1e12}] %.1f
}
sim::report band0_delay_probe_ps [expr {$probeDelay * 1e12}] %.1f
sim::report probe_ratio_band0 [expr {$probeDelay / [lindex $delayLow 0]}] %.3f
sim::report window_vsg_probe_v [number $vsgProbe "the probe voltage"] %.3f
sim::report window_vsg_low_v $vsgLow %.3f
sim::report window_vsg_high_v $vsgHigh %.3f
sim::report tail_min_mv [expr {[tcl::mathfunc::min {*}$tailMinimum] * 1e3}] %.0f
sim::report bias_current_ma [expr {[number $biasCurrent "the bias current"] * 1e3}] %.3f
if {$mode eq "bands"} {
    exit 0
}

# report the temperature drift of band 4 at fixed vctl
if {$cornerName eq "tt"} {
    foreach temperature {27 -40 125} {
        if {![dict exists $drift $temperature]} {
            puts stderr "line: no drift point at $temperature C"
            exit 1
        }
    }
    set middle [lindex [dict get $drift 27] 1]
    set cold [lindex [dict get $drift -40] 1]
    set hot [lindex [dict get $drift 125] 1]
    set driftSpan [expr {[lindex $delayHigh 4] - [lindex $delayLow 4]}]
    puts stderr [format "line: band 4 at the probe voltage, D %.1f ps at -40 C, %.1f ps at 27 C, %.1f ps at 125 C" \
        [expr {$cold * 1e12}] [expr {$middle * 1e12}] [expr {$hot * 1e12}]]
    sim::report drift_band4_ps [expr {($hot - $cold) * 1e12}] %.1f
    sim::report drift_band4_pct [expr {100.0 * ($hot - $cold) / $middle}] %.1f
    sim::report drift_window_use_pct [expr {100.0 * abs($hot - $cold) / $driftSpan}] %.0f
}

# check the trim
set period [expr {1.0 / $lockFrequency}]
foreach tag {trim gain_up gain_down supply_step} {
    if {![dict exists $fixed $tag]} {
        puts stderr "line: no $tag point at 800 MHz"
        exit 1
    }
}
lassign [dict get $fixed trim] trimVsg trimDelay trimSwing lineCurrent
if {abs($trimDelay - $period / 2) > 1e-12} {
    puts stderr "line: band $trimBand cannot be trimmed to half a period (D [format %.1f [expr {$trimDelay * 1e12}]] ps), so the 800 MHz figures are left out"
    exit 0
}
puts stderr [format "line: trimmed band %d at vsg %.3f V, D %.2f ps" $trimBand $trimVsg [expr {$trimDelay * 1e12}]]

# derive the phase spacings
foreach value $phases {
    number $value "a phase crossing"
}
set spacings {}
set spacingError 0
for {set index 1} {$index <= 8} {incr index} {
    set spacing [expr {[lindex $phases $index] - [lindex $phases [expr {$index - 1}]]}]
    lappend spacings $spacing
    set spacingError [expr {max($spacingError, abs($spacing - $period / 8))}]
}

# report the trimmed-line figures
set gain [expr {([lindex [dict get $fixed gain_up] 1] - [lindex [dict get $fixed gain_down] 1]) / 0.02}]
set supplyDelta [expr {[lindex [dict get $fixed supply_step] 1] - $trimDelay}]
lassign [dict get $points $trimBand low] - - swingLow
lassign [dict get $points $trimBand high] - - swingHigh
sim::report trim_band $trimBand %.0f
sim::report trim_vsg_v $trimVsg %.3f
sim::report spacing_nominal_ps [expr {$spacingError * 1e12}] %.2f
for {set index 0} {$index < 8} {incr index} {
    sim::report spacing_[expr {$index + 1}]_ps [expr {[lindex $spacings $index] * 1e12}] %.2f
}
sim::report kdl_ps_per_v [expr {$gain * 1e12}] %.1f
sim::report swing_vlo_mv [expr {$swingLow * 1e3}] %.0f
sim::report swing_vhi_mv [expr {$swingHigh * 1e3}] %.0f
sim::report swing_lock_mv [expr {$trimSwing * 1e3}] %.0f
sim::report buffer_swing_mv [expr {[number $bufferSwing "the buffer swing"] * 1e3}] %.0f
sim::report line_current_ma [expr {$lineCurrent * 1e3}] %.3f
sim::report delay_per_supply_pct_ps [expr {$supplyDelta * 1e12}] %.3f
