# Line stage delay bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {sim deck drawn} {
    source [file join $root lib $library.tcl]
}

set settle 8
set cycles 6
set steps 200

# set the tail reference current of each corner
# Each is the drain current of xref in the operating point of the dl_bias schematic of commit
# 39dd376 at the corner's process, supply and temperature, read in a scratch op run with the
# settings that signoff gives ngspice. Read them again whenever dl_bias changes its tail
# current, because this bench does not simulate it.
set referenceCurrents [dict create tt 101.9e-6 ss 86.14e-6 ff 117.8e-6]

# read the corner
set corner [sim::corner]
set cornerName [dict get $corner name]
set dir [dict get $corner dir]
puts stderr "stage: corner $cornerName, vdd [dict get $corner vdd] V, [dict get $corner temp] C"
if {![dict exists $referenceCurrents $cornerName]} {
    puts stderr "stage: no tail reference current for corner $cornerName"
    exit 1
}
set iref [dict get $referenceCurrents $cornerName]

# prepare the deck
set text [deck::slurp [file join $root bench stage.spice]]
set text [deck::prepare $text [file join $root bench] [sim::env SIGNOFF_HEADER] [sim::env SIGNOFF_NETLIST]]
set text [deck::params $text [dict create iref $iref settle $settle cycles $cycles steps $steps]]

# run both points in one process
cd $dir
puts stderr [format "stage: tail reference %.1f uA, band 0 at vsg 1.25 V and 800 MHz, band 7 at vsg 0.9 V and 600 MHz, %d cycles after %d" \
    [expr {$iref * 1e6}] $cycles $settle]
set log [sim::run stage $text]
set printed [sim::figures $log]

# measure each point from its waveform and compare with the deck
set results [dict create]
foreach point {fast slow} frequency {800e6 600e6} {
    set name ${point}_delay_ps
    if {![dict exists $printed $name]} {
        error "stage: the deck printed no $name (log in $dir)"
    }
    set data [sim::wrdata [file join $dir ${point}_wave.txt]]
    set time [dict get $data time]
    set pairs [drawn::stage_delays $time [dict get $data din] [dict get $data dout] \
        [expr {$settle / $frequency}] [expr {2 * $cycles}]]
    set mean [expr {[measure::mean [lmap pair $pairs {lindex $pair 1}]] * 1e12}]
    if {abs($mean - [dict get $printed $name]) > 0.1} {
        error [format "stage: %s is %.3f ps here and %.3f ps in the deck" $name $mean [dict get $printed $name]]
    }

    # split the edges and check that the cycles have settled
    set split [dict create rise {} fall {}]
    foreach pair $pairs {
        dict lappend split {*}$pair
    }
    set drift 0.0
    foreach edge {rise fall} {
        set values [dict get $split $edge]
        set drift [expr {max($drift, abs([lindex $values end] - [lindex $values 0]) * 1e12)}]
        set $edge [expr {[measure::mean $values] * 1e12}]
    }
    puts stderr [format "stage: %s point, delay %.2f ps (rise %.2f, fall %.2f), first to last kept cycle %.3f ps" \
        $point $mean $rise $fall $drift]
    if {$drift > 0.01 * $mean} {
        error [format "stage: the %s point still moves by %.3f ps over its kept cycles" $point $drift]
    }
    dict set results $point [list $mean $rise $fall]
}

# print the figures
foreach point {fast slow} {
    lassign [dict get $results $point] mean rise fall
    sim::report ${point}_delay_ps $mean %.2f
    sim::report ${point}_rise_delay_ps $rise %.2f
    sim::report ${point}_fall_delay_ps $fall %.2f
    foreach figure {swing_mv current_ma} format {%.0f %.3f} {
        if {![dict exists $printed ${point}_$figure]} {
            error "stage: the deck printed no ${point}_$figure (log in $dir)"
        }
        sim::report ${point}_$figure [dict get $printed ${point}_$figure] $format
    }
}
