# Make target tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]

# list the targets whose recipe runs a bench
# A rule's recipe runs a bench when it calls signoff sim, signoff run or a bench script.
proc bench_targets {makefile} {
    set channel [open $makefile]
    set text [read $channel]
    close $channel
    set targets {}
    set current {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z][a-z0-9 -]*):([^=]|$)} $line -> names]} {
            set current $names
        } elseif {![string match "\t*" $line]} {
            set current {}
        } elseif {[llength $current] > 0 && [regexp {\$\(SIM\)|signoff (sim|run)|bench/} $line]} {
            lappend targets {*}$current
            set current {}
        }
    }
    return [lsort -unique $targets]
}

# print what make would run for a target from nothing
proc dry_run {target} {
    global root
    if {[catch {exec make -C $root --no-print-directory -n -B $target 2>@1} output]} {
        error "make -n $target failed: $output"
    }
    return $output
}

test make-bench-targets {the Makefile has bench targets to check} -body {
    set targets [bench_targets [file join $root Makefile]]
    expr {[llength $targets] >= 10 && "loop" in $targets && "model" in $targets && "mismatch" in $targets}
} -result 1

test make-layout-first {every bench target draws and extracts the cells before it runs} -body {
    set late {}
    foreach target [bench_targets [file join $root Makefile]] {
        set output [dry_run $target]
        set extract [string first "signoff extract" $output]
        set bench [regexp -indices -line {^.*(signoff sim|signoff run|tclsh bench/).*$} $output where]
        if {$extract < 0 || ($bench && [lindex $where 0] < $extract)} {
            lappend late $target
        }
    }
    set late
} -result {}

test make-rule-parser {a recipe without a bench is not a bench target} -setup {
    set path [tcltest::makeFile "plain:\n\techo hello\nloop: venv\n\t\$(SIM) loop\nvenv:\n\tpython3 -m venv x\n" rules.mk]
} -body {
    bench_targets $path
} -cleanup {
    tcltest::removeFile rules.mk
} -result loop

tcltest::cleanupTests
