# Plain bench decks in bench runs

namespace eval deck {}

# read a whole file
proc deck::slurp {path} {
    if {![file readable $path]} {
        error "deck: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# join continuation lines onto the line they continue
proc deck::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# split a line into its words, leaving out a trailing comment
proc deck::words {line} {
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set line [string range $line 0 [expr {$cut - 1}]]
    }
    regexp -all -inline {\S+} $line
}

# list the ports of each subcircuit in a netlist
proc deck::ports {netlist} {
    set result [dict create]
    foreach line [logical_lines $netlist] {
        set words [words $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        if {[llength $words] < 2} {
            error "deck: a .subckt line has no name"
        }
        set ports {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} {
                lappend ports [string tolower $word]
            }
        }
        dict set result [string tolower [lindex $words 1]] $ports
    }
    return $result
}

# put the corner's header and netlist in place of the deck's own kit and blocks
# The kit, temperature and supply lines go, and so does every include of a leaf
# block that the netlist holds. Other includes keep their files, by full path.
proc deck::prepare {text dir header netlist} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "deck: cannot read $path"
        }
    }
    set cells [dict keys [ports [slurp $netlist]]]
    set lines [split $text \n]
    set result [list [lindex $lines 0]]
    set placed 0
    foreach line [lrange $lines 1 end] {
        set words [words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib"} {
            if {!$placed} {
                lappend result ".include $header" ".include $netlist"
                set placed 1
            }
            continue
        }
        if {$keyword eq ".temp"} {
            continue
        }
        if {$keyword eq ".param"} {
            set kept [lsearch -all -inline -not -regexp [lrange $words 1 end] {^vdd=}]
            if {[llength $kept] == [llength $words] - 1} {
                lappend result $line
            } elseif {[llength $kept] > 0} {
                lappend result ".param [join $kept]"
            }
            continue
        }
        if {$keyword eq ".include"} {
            if {[llength $words] != 2} {
                error "deck: cannot read the include line '$line'"
            }
            set path [file normalize [file join $dir [string trim [lindex $words 1] {"'}]]]
            set name [file rootname [file tail $path]]
            if {[file tail [file dirname $path]] eq "analog" && $name in $cells} {
                continue
            }
            if {![file readable $path]} {
                error "deck: the included file $path does not exist"
            }
            lappend result ".include $path"
            continue
        }
        lappend result $line
    }
    if {!$placed} {
        error "deck: the deck has no .lib line for the corner's models"
    }
    return [join $result \n]
}

# set the defaults of .param lines
proc deck::params {text values} {
    set lines [split $text \n]
    dict for {name value} $values {
        set found 0
        set index 0
        foreach line $lines {
            if {[regexp -nocase {^\s*\.param\s} $line]} {
                set pattern "(^|\\s)($name\\s*=\\s*)(\\S+)"
                if {[regsub -nocase $pattern $line "\\1\\2$value" line]} {
                    lset lines $index $line
                    set found 1
                }
            }
            incr index
        }
        if {!$found} {
            error "deck: no .param line sets $name"
        }
    }
    return [join $lines \n]
}

# find the first and last character of the control section
proc deck::control_range {text} {
    if {![regexp -nocase -indices -line {^\s*\.control\s*$} $text range]} {
        error "deck: the deck has no .control section"
    }
    set first [lindex $range 0]
    set open [lindex $range 1]
    if {![regexp -nocase -indices -line -start $first {^\s*\.endc\s*$} $text range]} {
        error "deck: the .control section has no .endc"
    }
    return [list $first $open [lindex $range 1]]
}

# replace the control section
proc deck::control {text body} {
    lassign [control_range $text] first - last
    set body [string trimright $body \n]
    return "[string range $text 0 [expr {$first - 1}]].control\n$body\n.endc[string range $text [expr {$last + 1}] end]"
}

# put lines at the start of the control section
proc deck::prepend {text body} {
    lassign [control_range $text] - open -
    set body [string trim $body \n]
    return "[string range $text 0 $open]\n$body[string range $text [expr {$open + 1}] end]"
}
