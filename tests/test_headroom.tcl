# Saturation margin tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib sim.tcl]
source [file join $root lib deck.tcl]
source [file join $root lib headroom.tcl]

set cases [file join $root tests cases headroom]
set netlist [deck::slurp [file join $cases cells.spice]]
set deckText {Margins
.subckt inner a b
xinner a b mirror
.ends
xdut in out vdd 0 mirror
xbuf in out
+ vdd 0 buffer
.end}
set copy @m.xdut.xcopy.msky130_fd_pr__nfet_01v8
set source @m.xdut.xsource.msky130_fd_pr__pfet_01v8_lvt

# load one sweep as a condition
proc sweep {name vdd temp} {
    dict create label $name vdd $vdd temp $temp \
        data [sim::wrdata [file join $::cases sweep_$name.txt]]
}

# round the margins of a result for comparison
proc rounded {found} {
    list [format %.3f [dict get $found margin]] [dict get $found vdd] [dict get $found temp] \
        [format %.2f [dict get $found share]]
}

set cold [sweep cold 1.71 -40]
set hot [sweep hot 1.71 125]
set both [dict create mirror [dict create xdut.xcopy $copy xdut.xsource $source]]
set swapped [dict create mirror [dict create xdut.xsource $source xdut.xcopy $copy]]

# netlist and deck
test devices-kit {kit MOSFETs are found by cell, resistors and capacitors are not} -body {
    dict get [headroom::kit_devices $netlist] mirror
} -result {xdiode sky130_fd_pr__nfet_01v8 xcopy sky130_fd_pr__nfet_01v8 xsource sky130_fd_pr__pfet_01v8_lvt}

test instances-top {only top-level instances count, continued lines included} -body {
    headroom::instances $deckText
} -result {xdut mirror xbuf buffer}

# resolving the tables
test resolve-path {an entry becomes the model instance inside the kit's subcircuit} -body {
    headroom::resolve {mirror {xdut.xsource xdut.xcopy}} [headroom::instances $deckText] \
        [headroom::kit_devices $netlist]
} -result [list mirror [list xdut.xsource $source xdut.xcopy $copy]]

test resolve-missing-device {a device that the block does not have fails} -body {
    headroom::resolve {mirror {xdut.xcopy xdut.xmissing}} [headroom::instances $deckText] \
        [headroom::kit_devices $netlist]
} -returnCodes error -match glob -result {*mirror has no MOSFET xmissing*}

test resolve-resistor {a resistor is not a device to judge} -body {
    headroom::resolve {mirror {xdut.xload}} [headroom::instances $deckText] \
        [headroom::kit_devices $netlist]
} -returnCodes error -match glob -result {*mirror has no MOSFET xload*}

test resolve-wrong-block {an instance of another block fails} -body {
    headroom::resolve {mirror {xbuf.xtail}} [headroom::instances $deckText] \
        [headroom::kit_devices $netlist]
} -returnCodes error -match glob -result {*no mirror instance xbuf*}

test resolve-missing-block {a block that the netlist lacks fails} -body {
    headroom::resolve {divider {xdut.xcopy}} [headroom::instances $deckText] \
        [headroom::kit_devices $netlist]
} -returnCodes error -match glob -result {*no block divider*}

test resolve-empty {a table without devices fails} -body {
    headroom::resolve {mirror {}} [headroom::instances $deckText] [headroom::kit_devices $netlist]
} -returnCodes error -match glob -result {*names no device*}

# margins
test margins-known {vds - vdsat in mV, smallest over the sweep, with its point} -body {
    set margins [headroom::margins $both [list $cold]]
    list [rounded [dict get $margins mirror xdut.xcopy]] [rounded [dict get $margins mirror xdut.xsource]]
} -result {{40.000 1.71 -40 1.00} {100.000 1.71 -40 0.50}}

test margins-conditions {the smallest margin of every condition wins, in either order} -body {
    set first [headroom::margins $both [list $cold $hot]]
    set second [headroom::margins $both [list $hot $cold]]
    list [rounded [dict get $first mirror xdut.xsource]] [rounded [dict get $second mirror xdut.xsource]] \
        [rounded [dict get $first mirror xdut.xcopy]] [rounded [dict get $second mirror xdut.xcopy]]
} -result {{-20.000 1.71 125 0.50} {-20.000 1.71 125 0.50} {40.000 1.71 -40 1.00} {40.000 1.71 -40 1.00}}

test margins-missing-vdsat {a device without its vdsat vector fails} -body {
    headroom::margins $both [list [sweep no_vdsat 1.71 -40]]
} -returnCodes error -match glob -result {*no vector @m.xdut.xsource.msky130_fd_pr__pfet_01v8_lvt\[vdsat\]*}

test margins-short {a vector shorter than the sweep fails} -body {
    set data [dict get $cold data]
    dict set data "$copy\[vdsat\]" {0.1 0.12}
    headroom::margins $both [list [dict create label short vdd 1.71 temp -40 data $data]]
} -returnCodes error -match glob -result {*xdut.xcopy has 3 and 2 points for 3*}

test margins-garbled {a garbled number in a sweep fails} -body {
    sweep garbled 1.71 -40
} -returnCodes error -match glob -result {*is not a number*}

# worst picking
test worst-device {the smaller device margin is the block's, in either table order} -body {
    set first [headroom::worst [headroom::margins $both [list $cold]]]
    set second [headroom::worst [headroom::margins $swapped [list $cold]]]
    list [dict get $first blocks mirror device] [dict get $second blocks mirror device] \
        [format %.3f [dict get $first overall margin]]
} -result {xdut.xcopy xdut.xcopy 40.000}

test worst-device-reversed {the other device wins where it is smaller, in either table order} -body {
    set first [headroom::worst [headroom::margins $both [list $hot]]]
    set second [headroom::worst [headroom::margins $swapped [list $hot]]]
    list [dict get $first blocks mirror device] [dict get $second blocks mirror device] \
        [format %.3f [dict get $first overall margin]]
} -result {xdut.xsource xdut.xsource -20.000}

test worst-block {the smaller block margin is the overall one, in either block order} -body {
    set low [dict create margin -12.5 vdd 1.71 temp -40 share 0.0]
    set high [dict create margin 80.0 vdd 1.8 temp 27 share 1.0]
    set first [headroom::worst [dict create bias [dict create xbias.xm2 $low] line [dict create xlow.xtail $high]]]
    set second [headroom::worst [dict create line [dict create xlow.xtail $high] bias [dict create xbias.xm2 $low]]]
    list [dict get $first overall block] [dict get $first overall device] [dict get $first overall margin] \
        [dict get $second overall block] [dict get $second blocks line margin]
} -result {bias xbias.xm2 -12.5 bias 80.0}

test worst-empty {nothing to judge fails} -body {
    headroom::worst [dict create]
} -returnCodes error -match glob -result {*no block to judge*}

# log
test temperatures-log {each analysis's temperature is read in order} -body {
    headroom::temperatures [deck::slurp [file join $cases analyses.log]]
} -result {27.000000 -40.000000 125.000000}

test condition-text {a margin's point is described by supply, temperature and share} -body {
    headroom::condition [dict create margin 1 vdd 1.71 temp -40 share 0.3]
} -result {1.71 V, -40 C, share 0.30 of the window}

tcltest::cleanupTests
