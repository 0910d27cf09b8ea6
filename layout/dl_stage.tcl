# Delay line stage layout

file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain dl_stage*.mag] { file delete $old }

# Snap a length to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]
    set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]
    set yb [g [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Draw a via tile with the layers below and above grown by the given margin
proc via {type x1 y1 x2 y2 {grow 0.06}} {
    array set below {psc psd pc poly mcon li via1 m1 via2 m2 via3 m3}
    array set above {psc li pc li mcon m1 via1 m2 via2 m3 via3 m4}
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $below($type) [expr {$xa - $grow}] [expr {$ya - $grow}] [expr {$xb + $grow}] [expr {$yb + $grow}]
    rect $above($type) [expr {$xa - $grow}] [expr {$ya - $grow}] [expr {$xb + $grow}] [expr {$yb + $grow}]
    rect $type $xa $ya $xb $yb
}

# Stack vias from m2 to m4 on one square
proc stack {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] 0.06
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] 0.06
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
}

# Cut a column's m1 and li contacts back to the part that its via needs
# Only drain columns are cut. Their li then carries the current for up to 3.3 um, a few
# tens of ohms spread along the column, which on a source would degenerate the pair.
proc trim {x keep1 keep2 full1 full2} {
    foreach {ya yb} [list $full1 [expr {$keep1 - 0.06}] [expr {$keep2 + 0.06}] $full2] {
        box values [g [expr {$x - 0.16}]]um [g $ya]um [g [expr {$x + 0.16}]]um [g $yb]um
        erase m1
    }
    foreach {ya yb} [list [expr {$keep1 - 0.06}] $keep1 $keep2 [expr {$keep2 + 0.06}]] {
        box values [g [expr {$x - 0.16}]]um [g $ya]um [g [expr {$x + 0.16}]]um [g $yb]um
        erase mcon
        rect li [expr {$x - 0.085}] $ya [expr {$x + 0.085}] $yb
        rect m1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb
    }
}

# Make one device cell from the kit generator
proc device {name dev params} {
    load $name -silent
    box values 0 0 0 0
    sky130::${dev}_draw [dict merge [sky130::${dev}_defaults] $params]
    save $name
}

proc place {cell x y {orient ""}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    } else {
        getcell $cell $orient child 0 0 parent [g $x]um [g $y]um
    }
}

# Draw a tap ring around a box given by its contact centre lines
proc ring {x1 y1 x2 y2 {kind p}} {
    if {$kind eq "p"} {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $types {full_metal 0 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
    box values [g [expr {($x1 + $x2) / 2.0}]]um [g [expr {($y1 + $y2) / 2.0}]]um [g [expr {($x1 + $x2) / 2.0}]]um [g [expr {($y1 + $y2) / 2.0}]]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

# Make the finger cells, each with its pad on top and its diffusion centred 0.155 um below the origin
# The generator draws a broken device for a single l = 0.5 finger with its pad below, so a
# finger that needs its pad below is placed flipped.
device dl_stage_fp sky130_fd_pr__nfet_01v8 {w 6 l 0.15 nf 1 guard 0 topc 1 botc 0}
device dl_stage_ft sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
device dl_stage_fs sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 1 guard 0 topc 1 botc 0}

# Make the load, clamp and pull-up cells
device dl_stage_pl sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 nf 4 guard 1}
device dl_stage_cl sky130_fd_pr__nfet_01v8_lvt {w 6 l 0.15 nf 2 guard 1}
device dl_stage_rl sky130_fd_pr__res_high_po_1p41 {w 1.41 l 8 nx 2 guard 1}
device dl_stage_pu sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 guard 0}

# Make the band capacitors
device dl_stage_cf sky130_fd_pr__cap_mim_m3_1 {w 4.22 l 4.22}
device dl_stage_c0 sky130_fd_pr__cap_mim_m3_1 {w 4.78 l 4.78}
device dl_stage_c1 sky130_fd_pr__cap_mim_m3_1 {w 6.69 l 6.69}
device dl_stage_c2 sky130_fd_pr__cap_mim_m3_1 {w 9.92 l 9.92}

load dl_stage_work -silent

# Place one finger with its diffusion centred on yc, flipped when the pad goes below
proc finger {cell x yc padtop} {
    if {$padtop} {
        place $cell $x [expr {$yc + 0.155}]
    } else {
        place $cell $x [expr {$yc - 0.155}] v
    }
}

# Join adjacent gate pads of one net in poly and li
proc padjoin {xa xb edge dir half} {
    set p1 [expr {$edge + $dir * 0.11}]
    set p2 [expr {$edge + $dir * 0.44}]
    set l1 [expr {$edge + $dir * 0.19}]
    set l2 [expr {$edge + $dir * 0.36}]
    rect poly [expr {$xa - $half}] [expr {min($p1, $p2)}] [expr {$xb + $half}] [expr {max($p1, $p2)}]
    rect li [expr {$xa - $half}] [expr {min($l1, $l2)}] [expr {$xb + $half}] [expr {max($l1, $l2)}]
}

# Strap the gate pads in m1
proc gatestrap {xa xb edge dir half} {
    set m1 [expr {$edge + $dir * 0.16}]
    set m2 [expr {$edge + $dir * 0.39}]
    rect m1 [expr {$xa - $half}] [expr {min($m1, $m2)}] [expr {$xb + $half}] [expr {max($m1, $m2)}]
}

# Drop a via1 column on a source or drain
proc colvia {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
}

# Tail array
# One row of 14 units with a dummy at each end. Units take their pads on top for vbn,
# dummies below where the vss bar ties gate and both sides.
set tp 0.79
set tyc 2.6
set tbot [expr {$tyc - 1.0}]
set ttop [expr {$tyc + 1.0}]
for {set i 0} {$i < 16} {incr i} {
    set x [expr {($i - 7.5) * $tp}]
    finger dl_stage_ft $x $tyc [expr {$i != 0 && $i != 15}]
}
gatestrap [expr {-6.5 * $tp}] [expr {6.5 * $tp}] $ttop 1 0.23
rect li -7.05 0.9 7.05 [expr {$tbot - 0.2}]
foreach s {-1 1} {
    rect li [expr {$s * 7.5 * $tp - 0.48}] 1.0 [expr {$s * 7.5 * $tp + 0.48}] [expr {$tbot + 0.02}]
}
for {set j 0} {$j <= 16} {incr j} {
    set x [expr {($j - 8) * $tp}]
    if {$j % 2 == 1 || $j == 0 || $j == 16} {
        rect li [expr {$x - 0.085}] 1.0 [expr {$x + 0.085}] [expr {$tbot + 0.5}]
    } else {
        colvia $x 2.75 3.35
    }
}
rect m2 [expr {-6 * $tp - 0.2}] 2.7 [expr {6 * $tp + 0.2}] 3.4

# Switch pair
# Common centroid: finger pairs A B B A A B B A share drains, with dummy poly at each end.
# A is xinp (pad on top, drain outn) and B is xinn (pad below, drain outp). The end dummies
# are poly alone, tied to the ring, because a dummy on the tail diffusion is a device that
# LVS does not drop.
set pp 0.46
set pyc 7.9
set pbot [expr {$pyc - 3.0}]
set ptop [expr {$pyc + 3.0}]
set role {D A A B B B B A A A A B B B B A A D}
proc px {i} { return [expr {($i - 8.5) * $::pp}] }
for {set i 1} {$i < 17} {incr i} {
    finger dl_stage_fp [px $i] $pyc [expr {[lindex $role $i] eq "A"}]
}
foreach x [list [expr {[px 1] - 0.515}] [expr {[px 16] + 0.515}]] {
    rect poly [expr {$x - 0.075}] [expr {$pbot - 0.13}] [expr {$x + 0.075}] [expr {$ptop + 0.13}]
    rect poly [expr {$x - 0.165}] [expr {$pbot - 0.44}] [expr {$x + 0.165}] [expr {$pbot - 0.11}]
    rect li [expr {$x < 0 ? -7.05 : $x - 0.165}] [expr {$pbot - 0.44}] [expr {$x < 0 ? $x + 0.165 : 7.05}] [expr {$pbot - 0.19}]
    rect pc [expr {$x - 0.085}] [expr {$pbot - 0.36}] [expr {$x + 0.085}] [expr {$pbot - 0.19}]
}
foreach {a b} {1 2 7 10 15 16} { padjoin [px $a] [px $b] $ptop 1 0.165 }
foreach {a b} {3 6 11 14} { padjoin [px $a] [px $b] $pbot -1 0.165 }
gatestrap [px 1] [px 16] $ptop 1 0.145
gatestrap [px 3] [px 14] $pbot -1 0.145

# Collect the pair's columns into m2 bands
# A tail band on either side of the two output bands gives each output the same neighbours.
set bands {tail {5.0 5.9} outp {6.3 7.6} outn {8.0 9.3} tail2 {9.7 10.6}}
set colnet {tail tail outn tail outp tail outp tail outn tail outn tail outp tail outp tail outn tail tail}
for {set j 1} {$j <= 17} {incr j} {
    if {$j == 1} {
        set x [expr {[px 1] - 0.22}]
    } elseif {$j == 17} {
        set x [expr {[px 16] + 0.22}]
    } else {
        set x [expr {($j - 9) * $pp}]
    }
    set net [lindex $colnet $j]
    foreach band [expr {$net eq "tail" ? {tail tail2} : $net}] {
        lassign [dict get $bands $band] y1 y2
        colvia $x [expr {$y1 + 0.05}] [expr {$y2 - 0.05}]
    }
}
rect m2 -4.35 5.0 4.35 5.9
rect m2 -8.0 6.3 3.42 7.6
rect m2 -3.42 8.0 8.0 9.3
rect m2 -4.35 9.7 4.35 10.6
foreach x {-4.0 0 4.0} { rect m2 [expr {$x - 0.3}] 3.3 [expr {$x + 0.3}] 5.1 }

# Ring the tail and pair, and strap the ring in m1 along the bottom
ring -7.05 0.9 7.05 11.9 p
rect mcon -6.0 0.815 6.0 0.985
rect m1 -6.06 0.785 6.06 1.015

# Load row
# Both PMOS loads in one four-finger device (vdd outp vdd outn vdd), clamps on either side.
set ly 16.7
place dl_stage_pl 0 $ly
gatestrap -0.96 0.96 [expr {$ly + 3.045}] 1 0.155
gatestrap -0.96 0.96 [expr {$ly - 3.045}] -1 0.155
foreach s {-1 1} {
    rect li [expr {$s * 1.2}] [expr {$ly - 0.4}] [expr {$s * 1.85}] [expr {$ly + 0.4}]
    colvia [expr {$s * 0.64}] [expr {$ly - 0.45}] [expr {$ly + 0.45}]
    colvia [expr {$s * 1.28}] [expr {$ly + 1.35}] [expr {$ly + 2.05}]
}
colvia 0 [expr {$ly + 1.35}] [expr {$ly + 2.05}]
rect m2 -4.8 [expr {$ly + 1.3}] 4.8 [expr {$ly + 2.1}]

set cx 4.03
foreach s {-1 1} {
    set x [expr {$s * $cx}]
    if {$s < 0} { place dl_stage_cl $x $ly h } else { place dl_stage_cl $x $ly }
    # Tie each gate pad to its neighbouring vdd column
    rect m1 [expr {$x + $s * 0.26}] [expr {$ly + 2.7}] [expr {$x + $s * 0.595}] [expr {$ly + 3.39}]
    rect m1 [expr {$x - $s * 0.595}] [expr {$ly - 3.39}] [expr {$x - $s * 0.26}] [expr {$ly - 2.7}]
    colvia $x [expr {$ly - 0.45}] [expr {$ly + 0.45}]
    colvia [expr {$x - 0.48}] [expr {$ly + 1.35}] [expr {$ly + 2.05}]
    colvia [expr {$x + 0.48}] [expr {$ly + 1.35}] [expr {$ly + 2.05}]
}
rect m2 -7.8 [expr {$ly - 0.5}] -0.5 [expr {$ly + 0.5}]
rect m2 0.5 [expr {$ly - 0.5}] 7.8 [expr {$ly + 0.5}]

# Load resistors
# The two sit side by side in one guard ring, outputs at the bottom end.
set ry 28.4
place dl_stage_rl 0 $ry
foreach s {-1 1} {
    via via1 [expr {$s * 1.45}] [expr {$ry - 5.8}] [expr {$s * 0.5}] [expr {$ry - 4.2}]
    via via1 [expr {$s * 1.45}] [expr {$ry + 4.2}] [expr {$s * 0.5}] [expr {$ry + 5.8}]
}
rect m2 -7.8 [expr {$ry - 5.8}] -0.5 [expr {$ry - 4.2}]
rect m2 0.5 [expr {$ry - 5.8}] 7.8 [expr {$ry - 4.2}]

# Run vdd up the centre and along the top
rect m2 -0.3 [expr {$ly + 1.3}] 0.3 34.0
rect m2 -22.6 33.0 22.6 34.0
rect m2 -1.6 [expr {$ry + 4.2}] 1.6 34.0

# Run each output bus in m2 beside the centre column
# Every route on one side is the mirror of its partner, so the two outputs are equal in length.
foreach s {-1 1} {
    rect m2 [expr {$s * 7.6}] 5.3 [expr {$s * 8.0}] 30.6
}

# Band bank, mirrored about the centre line
# Capacitors stack outward from the bus with their inner edges aligned, largest at the bottom
# next to the pair, bottom-plate contacts on the outer side. Each bit's switch and pull-up
# sit under its own capacitor.
# The column starts 1.2 um beyond the bus, so that the bus's m3 landings stay 1.34 um from
# every MIM (capm.11).
set capx 9.2
set caps {
    dl_stage_c2 5.89 5.16 5.66 9.92
    dl_stage_c1 4.275 3.545 15.965 6.69
    dl_stage_c0 3.32 2.59 23.7 4.78
    dl_stage_cf 3.04 2.31 30.2 4.22
}

# Draw a switch array in its own ring and return its first drain column
proc bankswitch {s n xc yc track} {
    set tb [expr {$yc - 2.0}]
    set tt [expr {$yc + 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$s * ($xc + ($i - ($n - 1) / 2.0) * $::pp)}]
        place dl_stage_fs $x [expr {$yc + 0.155}]
    }
    set xa [expr {$xc - ($n - 1) / 2.0 * $::pp}]
    set xb [expr {$xc + ($n - 1) / 2.0 * $::pp}]
    if {$n > 1} {
        padjoin [expr {min($s * $xa, $s * $xb)}] [expr {max($s * $xa, $s * $xb)}] $tt 1 0.165
    }
    set hw [expr {$n * 0.23 + 0.365 + 0.55}]
    set y1 [expr {$tb - 0.6}]
    set y2 [expr {$tt + 1.0}]
    ring [expr {min($s * ($xc - $hw), $s * ($xc + $hw))}] $y1 [expr {max($s * ($xc - $hw), $s * ($xc + $hw))}] $y2 p
    # Tie the ring to the vss rail on the outer edge
    set rx [expr {$s * ($xc + $hw)}]
    via mcon [expr {$rx - 0.085}] [expr {$yc - 1.65}] [expr {$rx + 0.085}] [expr {$yc - 1.35}] 0.06
    rect m1 $rx [expr {$yc - 1.7}] [expr {$s * 23.4}] [expr {$yc - 1.3}]
    # Strap the gates out to the band track
    rect m1 [expr {min($s * ($xa - 0.145), $s * $track)}] [expr {$tt + 0.16}] [expr {max($s * ($xa - 0.145), $s * $track)}] [expr {$tt + 0.39}]
    rect m1 [expr {$s * $track - 0.18}] [expr {$tt + 0.095}] [expr {$s * $track + 0.18}] [expr {$tt + 0.455}]
    rect via1 [expr {$s * $track - 0.13}] [expr {$tt + 0.145}] [expr {$s * $track + 0.13}] [expr {$tt + 0.405}]
    # Tie the sources down to the ring and gather the drains in an m2 bar
    for {set j 0} {$j <= $n} {incr j} {
        set x [expr {$s * ($xc + ($j - $n / 2.0) * $::pp)}]
        if {$j % 2 == 0} {
            rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$tb + 0.5}]
        } else {
            colvia $x [expr {$yc - 0.4}] [expr {$yc + 0.4}]
        }
    }
    return [expr {$s * ($xc + (1 - $n / 2.0) * $::pp)}]
}

# Place a pull-up and strap its gate out to the band track
proc pullup {s xc yc track} {
    place dl_stage_pu [expr {$s * $xc}] $yc
    rect m1 [expr {min($s * ($xc - 0.23), $s * $track)}] [expr {$yc + 0.415}] [expr {max($s * ($xc - 0.23), $s * $track)}] [expr {$yc + 0.645}]
    rect m1 [expr {$s * $track - 0.18}] [expr {$yc + 0.35}] [expr {$s * $track + 0.18}] [expr {$yc + 0.71}]
    rect via1 [expr {$s * $track - 0.13}] [expr {$yc + 0.4}] [expr {$s * $track + 0.13}] [expr {$yc + 0.66}]
    rect m1 [expr {$s * $xc - 0.23}] [expr {$yc - 0.7}] [expr {$s * $xc + 0.23}] [expr {$yc - 0.415}]
    # Take the source to the bus and the drain out to the capacitor
    colvia [expr {$s * ($xc - 0.395)}] [expr {$yc - 0.13}] [expr {$yc + 0.13}]
    colvia [expr {$s * ($xc + 0.395)}] [expr {$yc - 0.13}] [expr {$yc + 0.13}]
    rect m2 [expr {min($s * 7.8, $s * ($xc - 0.265))}] [expr {$yc - 0.2}] [expr {max($s * 7.8, $s * ($xc - 0.265))}] [expr {$yc + 0.2}]
}

set bits {
    2 4 16.5 3.5 8.5 20.8
    1 2 13.5 13.7 17.5 21.6
    0 1 13.0 21.5 24.0 22.4
}
set pux 10.2
foreach s {-1 1} {
    set orient [expr {$s < 0 ? "h" : ""}]
    foreach {cell half hh yc w} $caps {
        place $cell [expr {$s * ($capx + $half)}] $yc $orient
    }
    foreach {k n xc syc uyc track} $bits {
        set dcol [bankswitch $s $n $xc $syc $track]
        pullup $s $pux $uyc $track
        set cap [lsearch -exact $caps dl_stage_c$k]
        set half [lindex $caps [expr {$cap + 1}]]
        set capy [lindex $caps [expr {$cap + 3}]]
        set capw [lindex $caps [expr {$cap + 4}]]
        # Reach the bottom plate in its contact strip, clear of the MIM
        set vx [expr {$capx + 2 * $half - 1.22}]
        set vy [expr {$capy + $capw / 2.0 - 0.6}]
        via via2 [expr {$s * $vx - 0.14}] [expr {$vy - 0.14}] [expr {$s * $vx + 0.14}] [expr {$vy + 0.14}] 0.06
        rect m2 [expr {$s * $vx - 0.2}] [expr {min($syc, $uyc) - 0.5}] [expr {$s * $vx + 0.2}] [expr {$vy + 0.2}]
        rect m2 [expr {min($s * ($pux + 0.265), $s * $vx)}] [expr {$uyc - 0.2}] [expr {max($s * ($pux + 0.265), $s * $vx)}] [expr {$uyc + 0.2}]
        rect m2 [expr {$dcol - $s * 0.2}] [expr {$syc - 0.5}] [expr {$s * $vx}] [expr {$syc + 0.5}]
    }
    # Share one nwell and ring among the three pull-ups, tied to vdd from its top
    set nx1 [expr {$s * ($pux - 1.0)}]
    set nx2 [expr {$s * ($pux + 1.0)}]
    ring [expr {min($nx1, $nx2)}] 7.2 [expr {max($nx1, $nx2)}] 25.6 n
    rect nwell [expr {min($nx1, $nx2) - 0.4}] 6.8 [expr {max($nx1, $nx2) + 0.4}] 26.0
    via mcon [expr {$s * $pux - 0.5}] 25.515 [expr {$s * $pux + 0.5}] 25.685 0.06
    via via1 [expr {$s * $pux - 0.2}] 25.47 [expr {$s * $pux + 0.2}] 25.73 0.06
    rect m2 [expr {$s * $pux - 0.25}] 25.4 [expr {$s * $pux + 0.25}] 34.0
    # Tie the fixed capacitor's bottom plate straight down to its own substrate tap
    set vx [expr {$s * ($capx + 2 * 3.04 - 1.22)}]
    set vy 30.2
    rect psd [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
    via psc [expr {$vx - 0.085}] [expr {$vy - 0.085}] [expr {$vx + 0.085}] [expr {$vy + 0.085}] 0.08
    via mcon [expr {$vx - 0.085}] [expr {$vy - 0.085}] [expr {$vx + 0.085}] [expr {$vy + 0.085}] 0.06
    via via1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$vx + 0.13}] [expr {$vy + 0.13}] 0.06
    via via2 [expr {$vx - 0.14}] [expr {$vy - 0.14}] [expr {$vx + 0.14}] [expr {$vy + 0.14}] 0.06
    rect m1 $vx [expr {$vy - 0.2}] [expr {$s * 23.4}] [expr {$vy + 0.2}]

    # Join the top plates to the bus
    foreach {cell half hh yc w} $caps {
        rect m4 [expr {$s * 7.58}] [expr {$yc - 1.0}] [expr {$s * ($capx + 0.8)}] [expr {$yc + 1.0}]
        stack [expr {$s * 7.8}] $yc
    }
}

# Run the band tracks down the outer edges and across the bottom
foreach s {-1 1} {
    rect m2 [expr {$s * 20.6}] -0.6 [expr {$s * 21.0}] 9.2
    rect m2 [expr {$s * 21.4}] -1.4 [expr {$s * 21.8}] 18.2
    rect m2 [expr {$s * 22.2}] -2.2 [expr {$s * 22.6}] 24.7
}
# Close the vss rail around the bank and join it to the centre ring's strap
foreach s {-1 1} { rect m1 [expr {$s * 23.0}] 0.1 [expr {$s * 23.4}] 30.4 }
rect m1 -23.4 0.1 23.4 0.8
rect m2 -21.0 -0.6 21.0 -0.2
rect m2 -21.8 -1.4 21.8 -1.0
rect m2 -22.6 -2.2 22.6 -1.8

# Label the ports in the schematic's order
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
pin inp 1 m1 -1.0 [expr {$ptop + 0.16}] 1.0 [expr {$ptop + 0.39}]
pin inn 2 m1 -1.0 [expr {$pbot - 0.39}] 1.0 [expr {$pbot - 0.16}]
pin outp 3 m2 -8.0 12.0 -7.6 13.0
pin outn 4 m2 7.6 12.0 8.0 13.0
pin vctl 5 m1 -0.8 [expr {$ly + 3.205}] 0.8 [expr {$ly + 3.435}]
pin band0 6 m2 -1.0 -2.2 1.0 -1.8
pin band1 7 m2 -1.0 -1.4 1.0 -1.0
pin band2 8 m2 -1.0 -0.6 1.0 -0.2
pin vbn 9 m1 -1.0 [expr {$ttop + 0.16}] 1.0 [expr {$ttop + 0.39}]
pin vdd 10 m2 -1.0 33.0 1.0 34.0
pin vss 11 m1 -1.0 0.785 1.0 1.015

# Flatten, so that the shared diffusion contacts of neighbouring fingers merge into one shape
select top cell
flatten dl_stage
load dl_stage

# Trim the output drain columns of the pair, loads and clamps to cut their coupling
for {set j 2} {$j <= 16} {incr j 2} {
    lassign [dict get $bands [lindex $colnet $j]] y1 y2
    trim [expr {($j - 9) * $pp}] [expr {$y1 - 0.01}] [expr {$y2 + 0.01}] [expr {$pbot - 0.1}] [expr {$ptop + 0.1}]
}
foreach x [list -0.64 0.64 -$cx $cx] {
    trim $x [expr {$ly - 0.51}] [expr {$ly + 0.51}] [expr {$ly - 3.1}] [expr {$ly + 3.1}]
}

# Drop the generators' m4 strips on the bottom plates, which are reached from below
foreach s {-1 1} {
    foreach {cell half hh yc w} $caps {
        set xo [expr {$s * ($capx + 2 * $half)}]
        set xi [expr {$s * ($capx + 2 * $half - 0.55)}]
        box values [g [expr {min($xo, $xi)}]]um [g [expr {$yc - $hh}]]um [g [expr {max($xo, $xi)}]]um [g [expr {$yc + $hh}]]um
        erase m4
        erase via3
    }
}

select top cell
save dl_stage
gds write dl_stage.gds
quit -noprompt
