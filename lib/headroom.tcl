# Saturation margins

namespace eval headroom {}

# list the kit MOSFETs of each subcircuit in a netlist, by device name
# A kit device is a subcircuit call whose last word without a parameter is the kit's cell name.
proc headroom::kit_devices {netlist} {
    set result [dict create]
    set block ""
    foreach line [deck::logical_lines $netlist] {
        set words [deck::words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set block [string tolower [lindex $words 1]]
            dict set result $block [dict create]
            continue
        }
        if {$keyword eq ".ends"} {
            set block ""
            continue
        }
        if {$block eq "" || ![string match x* $keyword]} {
            continue
        }
        set cell [string tolower [lindex [lsearch -all -inline -not $words *=*] end]]
        if {[regexp {^sky130_fd_pr__[np]fet_} $cell]} {
            dict set result $block $keyword $cell
        }
    }
    return $result
}

# list the subcircuit instances of a deck's top level, by instance name
proc headroom::instances {deck} {
    set result [dict create]
    set depth 0
    foreach line [deck::logical_lines $deck] {
        set words [deck::words $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            incr depth
        } elseif {$keyword eq ".ends"} {
            incr depth -1
        } elseif {$depth == 0 && [string match x* $keyword]} {
            dict set result $keyword [string tolower [lindex [lsearch -all -inline -not $words *=*] end]]
        }
    }
    return $result
}

# resolve each table entry to its BSIM4 instance
# An entry is the deck's instance and the block's device, as xlow.xtail. The kit wraps each
# MOSFET in a subcircuit around one model instance named m plus the cell name, so the flattened
# instance is m.xlow.xtail.msky130_fd_pr__nfet_01v8, read as @m.xlow.xtail.msky130_fd_pr__nfet_01v8[vdsat].
proc headroom::resolve {tables instances devices} {
    set result [dict create]
    dict for {block entries} $tables {
        if {[llength $entries] == 0} {
            error "headroom: the table of $block names no device"
        }
        if {![dict exists $devices $block]} {
            error "headroom: the netlist has no block $block"
        }
        foreach entry $entries {
            if {![regexp {^(x[^.]+)\.(x[^.]+)$} $entry -> instance device]} {
                error "headroom: $entry is not an instance and a device"
            }
            if {![dict exists $instances $instance] || [dict get $instances $instance] ne $block} {
                error "headroom: the deck has no $block instance $instance for $entry"
            }
            if {![dict exists $devices $block $device]} {
                error "headroom: $block has no MOSFET $device in the netlist"
            }
            set cell [dict get $devices $block $device]
            dict set result $block $entry "@m.$entry.m$cell"
        }
    }
    return $result
}

# give the two vectors that a deck must save for one device
proc headroom::vectors {model} {
    list "$model\[vds\]" "$model\[vdsat\]"
}

# find each device's smallest margin in the sweeps of every condition
# conditions is a list of dicts with the label, vdd, temp and data of a sweep. The margin is
# vds - vdsat in mV; both are the model's own, so a pfet's vds is already source to drain.
proc headroom::margins {resolved conditions {scale v-sweep}} {
    set result [dict create]
    dict for {block entries} $resolved {
        dict for {entry model} $entries {
            lassign [vectors $model] vdsName vdsatName
            set best ""
            foreach condition $conditions {
                set data [dict get $condition data]
                foreach name [list $scale $vdsName $vdsatName] {
                    if {![dict exists $data $name]} {
                        error "headroom: no vector $name in the sweep at [dict get $condition label]"
                    }
                }
                set shares [dict get $data $scale]
                set vds [dict get $data $vdsName]
                set vdsat [dict get $data $vdsatName]
                if {[llength $shares] == 0 || [llength $vds] != [llength $shares]
                        || [llength $vdsat] != [llength $shares]} {
                    error "headroom: $entry has [llength $vds] and [llength $vdsat] points for [llength $shares] at [dict get $condition label]"
                }
                foreach share $shares drain $vds saturation $vdsat {
                    set margin [expr {1000.0 * ($drain - $saturation)}]
                    if {$best eq "" || $margin < [dict get $best margin]} {
                        set best [dict create margin $margin vdd [dict get $condition vdd] \
                            temp [dict get $condition temp] share $share]
                    }
                }
            }
            dict set result $block $entry $best
        }
    }
    return $result
}

# pick the smallest margin of each block, and of all blocks
proc headroom::worst {margins} {
    set blocks [dict create]
    set overall ""
    dict for {block entries} $margins {
        set least ""
        dict for {entry found} $entries {
            if {$least eq "" || [dict get $found margin] < [dict get $least margin]} {
                set least [dict merge $found [dict create device $entry]]
            }
        }
        if {$least eq ""} {
            error "headroom: no margin for $block"
        }
        dict set blocks $block $least
        if {$overall eq "" || [dict get $least margin] < [dict get $overall margin]} {
            set overall [dict merge $least [dict create block $block]]
        }
    }
    if {$overall eq ""} {
        error "headroom: no block to judge"
    }
    dict create blocks $blocks overall $overall
}

# read the temperature of each analysis from an ngspice log
proc headroom::temperatures {log} {
    set result {}
    foreach {- temp} [regexp -all -inline -line {^Doing analysis at TEMP = ([-+0-9.eE]+)} $log] {
        lappend result $temp
    }
    return $result
}

# describe where a margin was found
proc headroom::condition {found} {
    format "%.2f V, %g C, share %.2f of the window" \
        [dict get $found vdd] [dict get $found temp] [dict get $found share]
}
