# Supply ripple bench

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {sim measure deck trim timing} {
    source [file join $root lib $library.tcl]
}

set fin 800e6
set fripple 50e6
set skew 80e-12
set tolerance 1e-12
set settle 16
set periods 1
set steps 100

# read the corner
set corner [sim::corner]
set dir [dict get $corner dir]
puts stderr "ripple: corner [dict get $corner name], vdd [dict get $corner vdd] V, [dict get $corner temp] C"

# prepare the deck with the band and vsg search ahead of its own runs
set netlist [sim::env SIGNOFF_NETLIST]
set text [deck::slurp [file join $root bench ripple.spice]]
set text [deck::prepare $text [file join $root bench] [sim::env SIGNOFF_HEADER] $netlist]
set text [deck::params $text [dict create fin $fin fripple $fripple settle $settle periods $periods steps $steps]]
set text [deck::prepend $text "set num_threads=1\n[trim::control $fin $skew $tolerance {alterparam on = 0}]"]

# run the search and both runs in one process
cd $dir
puts stderr "ripple: picking the band and trimming vctl to half a period at [expr {$fin / 1e6}] MHz, then two runs of $periods ripple period after $settle cycles"
set began [clock milliseconds]
set log [sim::run ripple $text]
puts stderr [format "ripple: ngspice took %.1f minutes" [expr {([clock milliseconds] - $began) / 60000.0}]]
lassign [trim::result $log $fin $tolerance] band vsg delay
puts stderr [format "ripple: band %d, vsg %.4f V, line delay %.2f ps" $band $vsg [expr {$delay * 1e12}]]

# measure tap 4 against the reference and against tap 0 in each run
set start [expr {$settle / $fin}]
set stop [expr {$start + $periods / $fripple}]
set spread [dict create]
foreach run {ripple clean} {
    set data [sim::wrdata [file join $dir ${run}_wave.txt]]
    set time [dict get $data time]
    foreach mark {ref tap0} {
        set worst 0.0
        foreach edge {rise fall} {
            set marks [measure::crossings $time [dict get $data $mark] 0 $edge]
            set taps [measure::crossings $time [dict get $data tap4] 0 $edge]
            set delays [measure::delays $marks $taps]
            set worst [expr {max($worst, [timing::window_spread $marks $delays $start $stop])}]
        }
        dict set spread $run $mark $worst
    }

    # check the vctl ripple that the PMOS loads see
    if {$run eq "ripple"} {
        set gate {}
        foreach t $time value [dict get $data vsg_v] {
            if {$t >= $start && $t < $stop} {
                lappend gate $value
            }
        }
        set vsgSpread [expr {[tcl::mathfunc::max {*}$gate] - [tcl::mathfunc::min {*}$gate]}]
    }
}

# compare with the deck's own figures
set printed [sim::figures $log]
foreach run {ripple clean} {
    foreach mark {ref tap0} {
        set name ${run}_${mark}_pp_ps
        if {![dict exists $printed $name]} {
            error "ripple: the deck printed no $name"
        }
        set mine [expr {[dict get $spread $run $mark] * 1e12}]
        if {abs($mine - [dict get $printed $name]) > 0.05} {
            error [format "ripple: %s is %.3f ps here and %.3f ps in the deck" $name $mine [dict get $printed $name]]
        }
    }
}

# print the figures
set added [expr {[dict get $spread ripple ref] - [dict get $spread clean ref]}]
set addedTap0 [expr {[dict get $spread ripple tap0] - [dict get $spread clean tap0]}]
sim::report added_pp_ps [expr {abs($added) * 1e12}] %.2f
sim::report ripple_pp_ps [expr {[dict get $spread ripple ref] * 1e12}] %.2f
sim::report clean_pp_ps [expr {[dict get $spread clean ref] * 1e12}] %.2f
sim::report added_tap0_pp_ps [expr {abs($addedTap0) * 1e12}] %.2f
sim::report ripple_tap0_pp_ps [expr {[dict get $spread ripple tap0] * 1e12}] %.2f
sim::report clean_tap0_pp_ps [expr {[dict get $spread clean tap0] * 1e12}] %.2f
sim::report vsg_ripple_mv [expr {$vsgSpread * 1e3}] %.2f
sim::report trim_band $band %d
sim::report trim_vsg_v $vsg %.4f
