# Phase spacing under mismatch

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {sim measure deck trim timing} {
    source [file join $root lib $library.tcl]
}

set fin 800e6
set skew 80e-12
set tolerance 0.1e-12
set settle 8
set steps 100

# read the corner and the sample
set corner [sim::corner]
set dir [dict get $corner dir]
puts stderr "mismatch: corner [dict get $corner name], seed [sim::env SIGNOFF_SEED none]"

# prepare the deck with the band and vsg search ahead of its own run
set netlist [sim::env SIGNOFF_NETLIST]
set text [deck::slurp [file join $root bench mismatch.spice]]
set text [deck::prepare $text [file join $root bench] [sim::env SIGNOFF_HEADER] $netlist]
set text [deck::params $text [dict create fin $fin settle $settle steps $steps]]
set text [deck::prepend $text "set num_threads=1\n[trim::control $fin $skew $tolerance]"]

# run the search and the measurement in one process, so the sample keeps its mismatch
cd $dir
puts stderr "mismatch: picking the band and trimming vctl to half a period at [expr {$fin / 1e6}] MHz"
set began [clock milliseconds]
set log [sim::run mismatch $text]
puts stderr [format "mismatch: ngspice took %.1f minutes" [expr {([clock milliseconds] - $began) / 60000.0}]]
lassign [trim::result $log $fin $tolerance] band vsg delay
puts stderr [format "mismatch: band %d, vsg %.4f V, line delay %.2f ps" $band $vsg [expr {$delay * 1e12}]]

# find the eight phases in each of three cycles, from the inverted tap 4 on
set data [sim::wrdata [file join $dir phases_wave.txt]]
set time [dict get $data time]
foreach tap {0 1 2 3 4} {
    set rise($tap) [measure::crossings $time [dict get $data tap$tap] 0 rise]
    set fall($tap) [measure::crossings $time [dict get $data tap$tap] 0 fall]
}
set order [list $fall(4) $rise(1) $rise(2) $rise(3) $rise(4) $fall(1) $fall(2) $fall(3) $fall(4)]
set period [expr {1.0 / $fin}]
set cycles {}
for {set cycle $settle} {$cycle < $settle + 3} {incr cycle} {
    lappend cycles [timing::spacings [timing::chain $order [expr {$cycle * $period}]]]
}
set spacings [timing::average $cycles]
set error [timing::spacing_error $spacings $period]

# find each tap's duty cycle over the same cycles
set duties {}
foreach tap {0 1 2 3 4} {
    set list {}
    for {set cycle $settle} {$cycle < $settle + 3} {incr cycle} {
        lappend list [list [timing::duty $rise($tap) $fall($tap) [expr {$cycle * $period}] $period]]
    }
    lappend duties [lindex [timing::average $list] 0]
}

# find the 180 degree tap's error on each crossing over the same cycles
# Tap 0 stands for the reference, which the detector sees through tap buffer 0. The trim puts
# tap 4's falling crossing on tap 0's next rising crossing, as the detector does with the
# inverted tap 4, so the falling error keeps only tap 0's duty error and the rising error
# carries all of tap 4's. A positive error means that tap 4 crosses late.
lassign [measure::half_period_errors $time [dict get $data tap0] [dict get $data tap4] \
    [expr {$settle * $period}] [expr {($settle + 3) * $period}] $period] rise_error fall_error
set static [dict create static_rise_error_ps [expr {$rise_error * 1e12}] \
    static_fall_error_ps [expr {$fall_error * 1e12}]]

# compare with the deck's own figures
set printed [sim::figures $log]
set measured [dict merge [dict create spacing_error_ps [expr {$error * 1e12}]] $static]
dict for {name value} $measured {
    if {![dict exists $printed $name]} {
        error "mismatch: the deck printed no $name"
    }
    if {abs($value - [dict get $printed $name]) > 0.05} {
        error [format "mismatch: %s is %.3f ps here and %.3f ps in the deck" \
            $name $value [dict get $printed $name]]
    }
}

# print the figures
sim::report spacing_error_ps [expr {$error * 1e12}] %.2f
set index 1
foreach spacing $spacings {
    sim::report spacing_${index}_ps [expr {$spacing * 1e12}] %.2f
    incr index
}
set tap 0
foreach duty $duties {
    sim::report duty_tap${tap}_pct [expr {$duty * 100}] %.2f
    incr tap
}
dict for {name value} $static {
    sim::report $name $value %.2f
}
set worst [measure::furthest [list $rise_error $fall_error] 0]
sim::report static_worst_error_ps [expr {abs($worst) * 1e12}] %.2f
sim::report trim_band $band %d
sim::report trim_vsg_v $vsg %.4f
