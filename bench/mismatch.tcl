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

# compare with the deck's own figure
set printed [sim::figures $log]
if {![dict exists $printed spacing_error_ps]} {
    error "mismatch: the deck printed no spacing_error_ps"
}
if {abs($error * 1e12 - [dict get $printed spacing_error_ps]) > 0.05} {
    error [format "mismatch: the spacing error is %.3f ps here and %.3f ps in the deck" \
        [expr {$error * 1e12}] [dict get $printed spacing_error_ps]]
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
sim::report trim_band $band %d
sim::report trim_vsg_v $vsg %.4f
