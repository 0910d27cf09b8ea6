# Line bias start-up bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {sim deck drawn} {
    source [file join $root lib $library.tcl]
}

set ramp 1e-6
set stop 5e-6
set steps 5000
set fraction 0.01
set hold 1e-6

# read the corner
set corner [sim::corner]
set dir [dict get $corner dir]
set vdd [dict get $corner vdd]
puts stderr "bias: corner [dict get $corner name], vdd $vdd V, [dict get $corner temp] C"

# prepare the deck
set text [deck::slurp [file join $root bench bias.spice]]
set text [deck::prepare $text [file join $root bench] [sim::env SIGNOFF_HEADER] [sim::env SIGNOFF_NETLIST]]
set text [deck::params $text [dict create ramp $ramp stop $stop steps $steps]]

# ramp the supply and run on
cd $dir
puts stderr [format "bias: ramping vdd from 0 V in %.1f us with en high, run of %.1f us" \
    [expr {$ramp * 1e6}] [expr {$stop * 1e6}]]
set log [sim::run bias $text]

# read the operating point and the deck's own figures
set operating {}
foreach line [split $log \n] {
    if {[regexp {^bias_op\s+(.*)$} $line -> values]} {
        set operating [regexp -all -inline {\S+} $values]
    }
}
if {[llength $operating] != 4} {
    error "bias: the deck printed no operating point (log in $dir)"
}
foreach value $operating {
    measure::numbers "operating point" [list $value]
}
lassign $operating vbnPoint vloPoint vprobePoint vhiPoint
set printed [sim::figures $log]
if {![dict exists $printed start_ns]} {
    error "bias: the deck printed no start_ns (log in $dir)"
}
puts stderr [format "bias: operating point at full supply vbn %.4f V, vlo %.4f V, vprobe %.4f V, vhi %.4f V" \
    $vbnPoint $vloPoint $vprobePoint $vhiPoint]

# check that the operating point is a live bias
# A live core orders the window below vdd, and puts vbn between the tail devices' threshold and
# the supply less the tail's headroom.
if {!($vloPoint > 0.1 && $vloPoint < $vprobePoint && $vprobePoint < $vhiPoint && $vhiPoint < $vdd)} {
    error "bias: the operating point's window is out of order (vlo $vloPoint, vprobe $vprobePoint, vhi $vhiPoint V)"
}
if {$vbnPoint < 0.4 || $vbnPoint > $vdd - 0.5} {
    error "bias: the operating point's vbn of $vbnPoint V is not a live tail bias"
}

# check that the run ends at the operating point, not in a dead state
set data [sim::wrdata [file join $dir bias_wave.txt]]
set ends {}
foreach name {vbn vlo vprobe vhi} point [list $vbnPoint $vloPoint $vprobePoint $vhiPoint] {
    set end [lindex [dict get $data v($name)] end]
    lappend ends $end
    if {abs($end - $point) > $fraction * abs($point)} {
        error [format "bias: %s ends at %.4f V against %.4f V at the operating point, so the bias started into another state" \
            $name $end $point]
    }
}
set supplyEnd [lindex [dict get $data v(vdd)] end]
if {abs($supplyEnd - $vdd) > 1e-6} {
    error "bias: the supply ends at $supplyEnd V, not $vdd V"
}

# measure the settling from the waveform
set time [dict get $data time]
set vbn [dict get $data v(vbn)]
set start [drawn::settle_time $time $vbn $ramp $fraction $hold]
set mine [expr {$start * 1e9}]
set theirs [dict get $printed start_ns]
puts stderr [format "bias: vbn settles within 1 %% %.1f ns after the ramp here, %.1f ns in the deck" $mine $theirs]
if {abs($mine - $theirs) > 1.0} {
    error [format "bias: start_ns is %.2f here and %.2f in the deck" $mine $theirs]
}

# print the figures
sim::report start_ns $mine %.1f
sim::report vbn_final_v [lindex $ends 0] %.4f
sim::report vbn_op_v $vbnPoint %.4f
sim::report vlo_final_v [lindex $ends 1] %.4f
sim::report vhi_final_v [lindex $ends 3] %.4f
