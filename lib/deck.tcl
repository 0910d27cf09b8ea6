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

# list the words of an x line before its parameters
proc deck::plain {words} {
    set result {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend result $word
    }
    return $result
}

# list the nodes of an element line
proc deck::nodes {words} {
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        x {
            return [lrange [plain $words] 0 end-1]
        }
        r - c - l - v - i - d {
            return [lrange $words 1 2]
        }
        default {
            return {}
        }
    }
}

# find the subcircuit that an x line calls
proc deck::called {words} {
    string tolower [lindex [plain $words] end]
}

# check every block call against the netlist's ports
# A block whose ports differ from the list that the deck was written for gets
# its nodes by port name: a port it kept keeps its node, and a new port takes
# the deck net of its own name, which some other element must also reach.
proc deck::wire {text ports written} {
    set lines [logical_lines $text]
    set result {}
    set added [dict create]
    foreach line $lines {
        set words [words $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            lappend result $line
            continue
        }
        set cell [called $words]
        if {![dict exists $ports $cell]} {
            lappend result $line
            continue
        }
        set now [dict get $ports $cell]
        set nodes [nodes $words]
        set tail [lrange $words [expr {[llength $nodes] + 1}] end]
        if {[dict exists $written $cell] && [dict get $written $cell] ne $now} {
            set before [dict get $written $cell]
            if {[llength $nodes] != [llength $before]} {
                error "deck: [lindex $words 0] has [llength $nodes] nodes, but $cell was written with [llength $before] ports"
            }
            set rewired {}
            foreach port $now {
                set index [lsearch -exact $before $port]
                if {$index >= 0} {
                    lappend rewired [lindex $nodes $index]
                } else {
                    lappend rewired $port
                    dict lappend added $port "[lindex $words 0] ($cell)"
                }
            }
            lappend result [join [concat [list [lindex $words 0]] $rewired $tail]]
            continue
        }
        if {[llength $nodes] != [llength $now]} {
            error "deck: [lindex $words 0] has [llength $nodes] nodes for the [llength $now] ports of $cell"
        }
        lappend result $line
    }

    # check that each net made for a new port reaches another element
    dict for {net users} $added {
        set count 0
        foreach line $result {
            set words [words $line]
            if {$net in [nodes $words]} {
                incr count
            }
        }
        if {$count < 2} {
            error "deck: the new port $net of [join $users {, }] reaches no other element"
        }
    }
    return [join $result \n]
}
