# Plain deck tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root lib deck.tcl]

# work in a folder of its own, away from the project's files
close [file tempfile work deck_test]
file delete $work
file mkdir $work

# write a scratch file and return its path
proc scratch {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

set netlist [scratch cells.spice {* cells
.subckt pump hold_p hold_n clk vctl
+ vdd vss ldeg=20
r1 vctl vss 1k
.ends
.SUBCKT Bias vbn vlo vdd vss
.ends
}]
set header [scratch header.spice "* tt\n.param vdd=1.8\n.temp 27\n"]
set source [scratch bench/ref_source.spice "* source\n"]
set line [scratch analog/top/line.spice "* line\n"]
scratch analog/pump.spice "* pump\n"

set plain {Pump bench
.lib $PDK_ROOT/kit.lib.spice ss
.temp 125
.param vdd=1.71
.param fin=800e6 vdd=1.71 shift=0
.include ../analog/pump.spice
.include ../analog/bias.spice
.include ../analog/top/line.spice
.include ref_source.spice
xbias vbn vlo vdd 0 bias
xpump hp hn clk vctl vdd 0 pump ldeg=30
.control
tran 1p 1n
.endc
.end}
set benchDir [file join $work bench]

# ports
test ports-continued {ports run over a continuation line and leave out parameters} -body {
    dict get [deck::ports [deck::slurp $netlist]] pump
} -result {hold_p hold_n clk vctl vdd vss}

test ports-case {subcircuit names are read in lower case} -body {
    dict keys [deck::ports [deck::slurp $netlist]]
} -result {pump bias}

test slurp-missing {a missing file fails} -body {
    deck::slurp [file join $work none.spice]
} -returnCodes error -match glob -result {*cannot read*}

# prepare
test prepare-header {the kit line becomes the header and netlist, in place} -body {
    set text [deck::prepare $plain $benchDir $header $netlist]
    lrange [split $text \n] 0 2
} -result [list {Pump bench} ".include $header" ".include $netlist"]

test prepare-corner {temperature and supply come from the header alone} -body {
    set text [deck::prepare $plain $benchDir $header $netlist]
    list [regexp -line {^\.temp} $text] [regexp {vdd=1.71} $text] \
        [regexp -line {^\.param fin=800e6 shift=0$} $text]
} -result {0 0 1}

test prepare-blocks {leaf blocks in the netlist go, other includes get full paths} -body {
    set text [deck::prepare $plain $benchDir $header $netlist]
    lsearch -all -inline -regexp [split $text \n] {^\.include}
} -result [list ".include $header" ".include $netlist" ".include $line" ".include $source"]

test prepare-no-kit {a deck without a kit line fails} -body {
    deck::prepare [string map [list ".lib \$PDK_ROOT/kit.lib.spice ss" ""] $plain] \
        $benchDir $header $netlist
} -returnCodes error -match glob -result {*no .lib line*}

test prepare-missing-include {an include that does not exist fails} -body {
    deck::prepare [string map {ref_source.spice no_source.spice} $plain] \
        $benchDir $header $netlist
} -returnCodes error -match glob -result {*no_source.spice does not exist*}

# params
test params-set {a default is replaced and its neighbours kept} -body {
    set text [deck::params $plain {shift 12e-12}]
    lsearch -inline -regexp [split $text \n] {shift}
} -result {.param fin=800e6 vdd=1.71 shift=12e-12}

test params-whole-name {a longer name that ends in the same letters is left alone} -body {
    set text [deck::params ".param fin=1 xfin=2" {fin 3}]
} -result {.param fin=3 xfin=2}

test params-missing {a parameter that no .param line sets fails} -body {
    deck::params $plain {band 3}
} -returnCodes error -match glob -result {*no .param line sets band*}

# control
test control-replace {the control section is replaced whole} -body {
    set text [deck::control $plain "op\nprint v(vctl)\n"]
    lrange [split $text \n] end-4 end
} -result {.control op {print v(vctl)} .endc .end}

test control-prepend {lines go in ahead of the deck's own control lines} -body {
    set text [deck::prepend $plain "op\n"]
    lrange [split $text \n] end-4 end
} -result {.control op {tran 1p 1n} .endc .end}

test control-no-end {a control section without .endc fails} -body {
    deck::prepend "title\n.control\nop\n.end" op
} -returnCodes error -match glob -result {*has no .endc*}

test control-missing {a deck without a control section fails} -body {
    deck::control "title\nr1 a 0 1\n.end" op
} -returnCodes error -match glob -result {*no .control section*}

file delete -force $work
tcltest::cleanupTests
