# Simulation runner

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable simulator {ngspice -b}
    variable proc /proc
}

# read a setting from the environment
proc sim::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "sim: $name is not set; run the bench through signoff"
    }
    return $default
}

# describe the corner of this run
proc sim::corner {} {
    dict create \
        name    [env SIGNOFF_CORNER] \
        process [env SIGNOFF_PROCESS] \
        vdd     [env SIGNOFF_VDD] \
        temp    [env SIGNOFF_TEMP] \
        fin     [env SIGNOFF_FIN 800e6] \
        dir     [env SIGNOFF_DIR]
}

# assemble a deck around the corner's models and the blocks
proc sim::deck {title body {parents {}}} {
    variable root
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "sim: cannot read $path"
        }
    }
    set text "$title\n.include $header\n.include $netlist\n"
    foreach parent $parents {
        set path [file join $root analog top $parent.spice]
        if {![file readable $path]} {
            error "sim: no parent block $path"
        }
        append text ".include $path\n"
    }
    append text $body
    if {![regexp {(?m)^\.end\s*$} $body]} {
        append text "\n.end\n"
    }
    return $text
}

# run one deck in the run folder and return its log
proc sim::run {name deck} {
    set dir [env SIGNOFF_DIR]
    set path [file join $dir $name.spice]
    set log [file join $dir $name.log]
    set out [open $path w]
    puts $out $deck
    close $out

    puts stderr "sim: running $name in $dir"
    set failed [catch {exec ngspice -b $path >& $log} message]
    set in [open $log]
    set text [read $in]
    close $in
    if {$failed} {
        error "sim: ngspice failed on $name: $message (log $log)"
    }
    set problem [problems $text]
    if {$problem ne ""} {
        error "sim: $name: $problem (log $log)"
    }
    return $text
}

# count the cores that no running process holds
# The calling process is running while it looks, so one running process is its own. With no
# process list to read, no core counts as spare. nproc is read without OMP_NUM_THREADS, which
# signoff sets to 1 for every bench and which nproc would otherwise print as the machine's count.
proc sim::spare_cores {{cores ""}} {
    variable proc
    if {$cores eq "" && [catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]} {
        error "sim: cannot count the cores: $cores"
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "sim: $cores is not a count of cores"
    }
    set read 0
    set running 0
    foreach path [glob -nocomplain -directory $proc {[0-9]*}] {
        if {[catch {open [file join $path stat]} in]} {
            continue
        }
        set text [read $in]
        close $in
        incr read

        # The state follows the command name, which is in parentheses and may hold some.
        if {[regexp {\)\s+(\S)\s[^)]*$} $text -> state] && $state eq "R"} {
            incr running
        }
    }
    if {$read == 0} {
        return 0
    }
    expr {max(0, $cores - max(0, $running - 1))}
}

# run decks side by side in the run folder and return their logs by name
# The first deck always starts, and another joins only while a core is spare, so a bench never
# takes more than its share of a machine that signoff keeps busy. SIM_WORKERS, where it is set,
# lowers the number side by side. Each log is checked as sim::run checks its own, and any
# failure is raised once every deck has ended.
proc sim::run_many {jobs {most 4}} {
    variable simulator
    variable finished
    set dir [env SIGNOFF_DIR]
    set limit [env SIM_WORKERS $most]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "sim: SIM_WORKERS must be a whole number of at least 1, not $limit"
    }
    set most [expr {min($most, $limit)}]
    set queue $jobs
    set running 0
    set logs [dict create]
    set failures {}
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $most && ($running == 0 || [spare_cores] > 0)} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set name [dict get $job name]
            set path [file join $dir $name.spice]
            set out [open $path w]
            puts $out [dict get $job deck]
            close $out
            puts stderr "sim: running $name in $dir"
            set channel [open |[list {*}$simulator $path 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list set sim::finished [list $name $channel]]
            dict set logs $name ""
            incr running
        }

        # Look for a spare core again every ten seconds while decks wait.
        set poll ""
        if {[llength $queue] > 0 && $running < $most} {
            set poll [after 10000 [list set sim::finished {}]]
        }
        vwait sim::finished
        after cancel $poll
        if {[llength $finished] == 0} {
            continue
        }
        lassign $finished name channel
        dict append logs $name [read $channel]
        if {![eof $channel]} {
            continue
        }
        incr running -1
        set log [file join $dir $name.log]
        set text [dict get $logs $name]
        set out [open $log w]
        puts -nonewline $out $text
        close $out
        # A pipe reports its exit status only when it is closed in blocking mode.
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $name: $message (log $log)"
            continue
        }
        set problem [problems $text]
        if {$problem ne ""} {
            lappend failures "$name: $problem (log $log)"
        }
    }
    if {[llength $failures] > 0} {
        error "sim: [join $failures {; }]"
    }
    return $logs
}

# find the first line of a log that voids the run
proc sim::problems {text} {
    set lines [split $text \n]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[is_figure $line]} {
            continue
        }

        # A stepping method that fails hands over to the next one, so it voids the run only
        # when no later method of the same operating point completes.
        if {[regexp -nocase {^\s*Warning:\s+(dynamic gmin|true gmin|gmin|source) stepping failed\s*$} $line]
                && [stepping_completes [lrange $lines [expr {$index + 1}] end]]} {
            continue
        }
        if {[regexp -nocase {error|fatal|failed|singular|too small|aborted|no convergence} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# tell whether a later stepping method completes before the operating point gives up
# ngspice's transient method, tried when every stepping method fails, leaves out
# the .ic lines, so it does not count.
proc sim::stepping_completes {lines} {
    foreach line $lines {
        if {[regexp -nocase {stepping completed} $line]} {
            return 1
        }
        if {[regexp -nocase {error|fatal|singular|too small|aborted|no convergence|op failed} $line]} {
            return 0
        }
    }
    return 0
}

# tell a figure line from a message
proc sim::is_figure {line} {
    regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+\s*$} $line
}

# collect name = value lines
proc sim::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "sim: figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# read a wrdata file written with wr_singlescale and wr_vecnames
proc sim::wrdata {path} {
    if {![file readable $path]} {
        error "sim: no waveform file $path"
    }
    set in [open $path]
    set names [regexp -all -inline {\S+} [gets $in]]
    if {[llength $names] < 2} {
        close $in
        error "sim: $path has no vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    while {[gets $in line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $in
            error "sim: $path line $row has [llength $values] values for [llength $names] vectors"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $in
                error "sim: $path line $row: $value is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $in
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    return $data
}

# print one figure for signoff
proc sim::report {name value {format %.3f}} {
    if {![string is double -strict $value]} {
        error "sim: figure $name has no value"
    }
    puts "$name = [format $format $value]"
}

# read the processor time of a process and of the children that it has waited for
# The fields after the command name are the state, then utime, stime, cutime and cstime at
# positions 11 to 14, in clock ticks.
proc sim::processor_seconds {{path /proc/self/stat} {ticks ""}} {
    if {$ticks eq "" && [catch {exec getconf CLK_TCK} ticks]} {
        error "sim: cannot read the clock tick: $ticks"
    }
    if {![string is integer -strict $ticks] || $ticks < 1} {
        error "sim: $ticks is not a clock tick rate"
    }
    if {[catch {open $path} in]} {
        error "sim: cannot read $path"
    }
    set text [read $in]
    close $in
    if {![regexp {^.*\)\s+(\S.*)$} $text -> rest]} {
        error "sim: $path has no command name"
    }
    set fields [regexp -all -inline {\S+} $rest]
    set counts [lrange $fields 11 14]
    if {[llength $counts] != 4} {
        error "sim: $path is too short"
    }
    foreach count $counts {
        if {![string is entier -strict $count] || $count < 0} {
            error "sim: $path has $count where a tick count belongs"
        }
    }
    lassign $counts user system childUser childSystem
    dict create own [expr {double($user + $system) / $ticks}] \
        children [expr {double($childUser + $childSystem) / $ticks}]
}

# write the processor time line that lib/cpu_time.tcl reads
proc sim::processor_line {{path /proc/self/stat} {ticks ""}} {
    set seconds [processor_seconds $path $ticks]
    set own [dict get $seconds own]
    set children [dict get $seconds children]
    format "sim: processor time %.2f s, %.2f s in the bench script and %.2f s in its simulations and tools" \
        [expr {$own + $children}] $own $children
}

# report the processor time of a bench in its run folder when it ends
# A bench ends through the exit command, and so does an error that tclsh catches, so exit is
# wrapped here once. The line goes to a file of its own, because signoff quotes the last line
# of a failed command's output as its reason. Only the outermost bench script reports, since
# its children's time is already in its count.
if {[info exists ::env(SIGNOFF_DIR)] && ![info exists ::env(SIM_PROCESSOR_TIME)]
        && [info commands sim::exit_process] eq ""} {
    set ::env(SIM_PROCESSOR_TIME) [pid]
    rename exit sim::exit_process
    proc exit {{status 0}} {
        set path [file join $::env(SIGNOFF_DIR) processor_time.log]
        if {[catch {
            set line [sim::processor_line]
            set out [open $path a]
            puts $out $line
            close $out
        } message]} {
            puts stderr "sim: no processor time in $path: $message"
        }
        sim::exit_process $status
    }
}
