# Detector path timing offset under mismatch

namespace eval offset {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # fixed seeds of the mismatch draws
    variable seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
}
foreach library {sim deck timing} {
    source [file join $offset::root lib $library.tcl]
}

# write the corner's header with mismatch switched on and a seed of its own
proc offset::header {text seed path} {
    set count [regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$} $text {.param MC_MM_SWITCH=1} text]
    if {$count != 1} {
        error "offset: the corner's header sets MC_MM_SWITCH $count times, not once"
    }
    regsub -all -line -nocase {^\.option\s+seed\s*=.*$} $text {} text
    set out [open $path w]
    puts $out $text
    puts $out ".option seed=$seed"
    close $out
}

# read the charge points and the deck's offset from a log
proc offset::points {log} {
    set shifts {}
    set charges {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "offset_point"} {
            if {[llength $words] != 3} {
                error "offset: cannot read '$line'"
            }
            lappend shifts [lindex $words 1]
            lappend charges [lindex $words 2]
        }
    }
    if {[llength $shifts] < 2 || [llength $shifts] > 4} {
        error "offset: the log holds [llength $shifts] charge points, not 2 to 4"
    }

    # put the points in order
    set order [lsort -real -indices $shifts]
    set shifts [lmap index $order {lindex $shifts $index}]
    set charges [lmap index $order {lindex $charges $index}]
    set printed [sim::figures $log]
    if {![dict exists $printed offset_ps]} {
        error "offset: the deck printed no offset_ps"
    }
    return [list $shifts $charges [dict get $printed offset_ps]]
}

# find the input timing offset of the detector path for each seed
# The offset is the phase error of tap 4 at which the pump's net charge per
# cycle is zero, so the loop settles there. It returns the worst magnitude in ps
# and the list of offsets in ps, in the order of the seeds.
proc offset::worst_ps {{band 3} {vsg 1.1} {fin ""}} {
    variable root
    variable seeds
    if {$fin eq ""} {
        set fin [sim::env SIGNOFF_FIN 800e6]
    }
    set dir [sim::env SIGNOFF_DIR]
    set netlist [sim::env SIGNOFF_NETLIST]
    set base [deck::slurp [sim::env SIGNOFF_HEADER]]
    set plain [deck::slurp [file join $root bench offset.spice]]
    puts stderr [format "offset: %d seeds at %.0f MHz, band %d, vsg %.3f V" \
        [llength $seeds] [expr {$fin / 1e6}] $band $vsg]

    # prepare the deck of each seed
    set jobs {}
    foreach seed $seeds {
        set header [file join $dir offset_header_$seed.spice]
        header $base $seed $header
        set text [deck::prepare $plain [file join $root bench] $header $netlist]
        set text [deck::params $text [dict create fin $fin band $band vsg $vsg]]
        lappend jobs [dict create name offset_$seed deck $text]
    }

    # run them on spare cores and find the zero of the charge of each
    set logs [sim::run_many $jobs]
    set offsets {}
    foreach seed $seeds {
        lassign [points [dict get $logs offset_$seed]] shifts charges printed
        set offset [timing::zero_crossing $shifts $charges]
        if {abs($offset - $printed) > 0.01} {
            error [format "offset: seed %d gives %.3f ps here and %.3f ps in the deck" $seed $offset $printed]
        }
        puts stderr [format "offset: seed %d, %.2f ps (charge %s fC at %s ps)" $seed $offset \
            [join [lmap value $charges {format %.3f $value}] /] \
            [join [lmap value $shifts {format %.1f $value}] /]]
        lappend offsets $offset
    }
    set worst [timing::worst $offsets]
    return [list [expr {abs($worst)}] $offsets]
}

# print the offsets when run as a bench of its own
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set began [clock milliseconds]
    lassign [offset::worst_ps] worst offsets
    puts stderr [format "offset: took %.1f minutes" [expr {([clock milliseconds] - $began) / 60000.0}]]
    sim::report offset_worst_ps $worst %.2f
    set index 0
    foreach value $offsets {
        sim::report offset_seed[lindex $offset::seeds $index]_ps $value %.2f
        incr index
    }
}
