set out build/layout/mt_ptat_core.gds
file mkdir [file dirname $out]

# KIT CELLS
# The kit's npn13G2 is read as it is, so its layers reach the GDS unchanged.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load mt_ptat_core -silent
snap internal

set unit_cell    [magic::gencell_makecell sg13g2::sg13_hv_pmos w 3 l 15 nf 1 guard 1]
set cascode_cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 3 l 3 nf 1 guard 1]
set switch_cell  [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2 l 0.5 nf 1 guard 1]
set sense_cell   [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.5 nf 1 guard 1]
set bar_cell     [magic::gencell_makecell sg13g2::rppd w 1 l 55 nx 1 bar 0 guard 0]

load mt_ptat_core

# HELPERS
# Coordinates are in um, and every generated device is centred on its origin.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire runs 0.145 past each end point, so it covers the via that sits there.
proc hwire {layer y x1 x2 {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.145}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + 0.145}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.145}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + 0.145}]
}

proc via {type x y {size 0.29}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via2 and via3 stacked, with a landing large enough for the metal area rules
proc stack23 {x y} {
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc stack12 {x y} {
    via via1 $x $y
    via via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

proc pin {name layer x y {index 0}} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} {
        port make $index
    }
}

# Terminal offsets follow the generator: drain strip at -(l/2 + 0.19), source strip at
# +(l/2 + 0.19), gate pads at +-(w/2 + 0.22), guard ring metal at l/2 + 0.70 and w/2 + 0.59.
proc strip {l} {return [expr {$l / 2.0 + 0.19}]}
proc gate {w} {return [expr {$w / 2.0 + 0.22}]}

# UNIT ARRAY
# Two rows of four, dummies at both ends, so that U0 and U2 lie on one diagonal and U1 and U3
# on the other around a common centre.
set unit_pitch_x 17.1
set unit_pitch_y 4.88
set row1 0.0
set row2 [expr {-$unit_pitch_y}]
set unit_l 15.0
set unit_w 3.0
set ud [strip $unit_l]
set ug [gate $unit_w]
foreach col {0 1 2 3} {
    set unit_x($col) [expr {$col * $unit_pitch_x}]
}
set centre_x [expr {1.5 * $unit_pitch_x}]

place $unit_cell xud0 $unit_x(0) $row1
place $unit_cell xu0  $unit_x(1) $row1
place $unit_cell xu1  $unit_x(2) $row1
place $unit_cell xud1 $unit_x(3) $row1
place $unit_cell xud2 $unit_x(0) $row2
place $unit_cell xu3  $unit_x(1) $row2
place $unit_cell xu2  $unit_x(2) $row2
place $unit_cell xud3 $unit_x(3) $row2

# CASCODE ROW
set cascode_pitch 5.1
set rowk [expr {$row2 - $unit_pitch_y}]
set cascode_l 3.0
set kd [strip $cascode_l]
foreach i {0 1 2 3 4 5} {
    set casc_x($i) [expr {$centre_x + ($i - 2.5) * $cascode_pitch}]
}
place $cascode_cell xkd0 $casc_x(0) $rowk
place $cascode_cell xk0  $casc_x(1) $rowk
place $cascode_cell xk1  $casc_x(2) $rowk
place $cascode_cell xk2  $casc_x(3) $rowk
place $cascode_cell xk3  $casc_x(4) $rowk
place $cascode_cell xkd1 $casc_x(5) $rowk

# STEERING ROW
# Each pair sits under its own cascode, single-side switch on the left.
set rows [expr {$rowk - 2.24 - 2.0 - 1.74}]
set sd [strip 0.5]
set sg2 [gate 2.0]
set sg1 [gate 1.0]
foreach k {0 1 2 3} {
    set cx $casc_x([expr {$k + 1}])
    set ss_x($k) [expr {$cx - 1.3}]
    set st_x($k) [expr {$cx + 1.3}]
    place $switch_cell xss$k $ss_x($k) $rows
    place $switch_cell xst$k $st_x($k) $rows
}

# EXCHANGE AND SENSE ROW
# Triple-side group on the left, single-side group on the right. Source and drain are
# interchangeable, so each device is wired from whichever side is nearer.
set rowe [expr {$rows - 1.74 - 0.4 - 1.74}]
foreach i {0 1 2 3 4 5 6 7} {
    set ex_x($i) [expr {$centre_x + ($i - 3.5) * 2.6}]
}
place $sense_cell  xvta $ex_x(0) $rowe
place $switch_cell xxta $ex_x(1) $rowe
place $switch_cell xxtb $ex_x(2) $rowe
place $sense_cell  xvtb $ex_x(3) $rowe
place $sense_cell  xvsb $ex_x(4) $rowe
place $switch_cell xxsb $ex_x(5) $rowe
place $switch_cell xxsa $ex_x(6) $rowe
place $sense_cell  xvsa $ex_x(7) $rowe

# R_PTAT BARS
# Dummy, A1, B1, B2, A2, dummy from the top, so RA and RB share a centroid. The bars lie along
# x, with terminal R1 on the right.
set channel_top [expr {$rowe - 2.58}]
set bar_y0 [expr {$channel_top - 4.2}]
set bar_pitch 2.0
set bar_end 27.74
set bar_names {xrd0 xra1 xrb1 xrb2 xra2 xrd1}
foreach i {0 1 2 3 4 5} {
    set bar_y($i) [expr {$bar_y0 - $i * $bar_pitch}]
    place $bar_cell [lindex $bar_names $i] $centre_x $bar_y($i) 90
}
set bar_left  [expr {$centre_x - $bar_end}]
set bar_right [expr {$centre_x + $bar_end}]

# JUNCTIONS
# QA and QB between two dummies, all four from the kit cell.
set rowq [expr {$bar_y(5) - 5.3}]
set npn_pitch 7.2
foreach i {0 1 2 3} {
    set npn_x($i) [expr {$i * $npn_pitch}]
}
place npn13G2 xqd0 $npn_x(0) $rowq
place npn13G2 xqa  $npn_x(1) $rowq
place npn13G2 xqb  $npn_x(2) $rowq
place npn13G2 xqd1 $npn_x(3) $rowq

# GUARD RING STRAPS
# Metal1 fills the gaps between neighbouring guard rings, so each row's rings form one mesh.
# Rows are joined only by short bridges, because a ring side widened along a gate contact
# breaks M1.e.
proc ring_gaps {xs y half_y ring} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [expr {[lindex $xs $i] + $ring}]
        set right [expr {[lindex $xs [expr {$i + 1}]] - $ring}]
        rect metal1 $left [expr {$y - $half_y}] $right [expr {$y + $half_y}]
    }
}
set unit_ring [expr {$unit_l / 2.0 + 0.78}]
set casc_ring [expr {$cascode_l / 2.0 + 0.78}]
set nmos_ring [expr {0.25 + 0.78}]
set cols [list $unit_x(0) $unit_x(1) $unit_x(2) $unit_x(3)]
ring_gaps $cols $row1 2.17 $unit_ring
ring_gaps $cols $row2 2.17 $unit_ring
foreach col {0 2} {
    set x [expr {$unit_x($col) + $unit_pitch_x / 2.0}]
    rect metal1 [expr {$x - 0.27}] [expr {$row2 + 2.01}] [expr {$x + 0.27}] [expr {$row1 - 2.01}]
}
set kxs {}
foreach i {0 1 2 3 4 5} {lappend kxs $casc_x($i)}
ring_gaps $kxs $rowk 2.17 $casc_ring
set x [expr {($casc_x(0) + $casc_x(1)) / 2.0}]
rect metal1 [expr {$x - 0.27}] [expr {$rowk + 2.01}] [expr {$x + 0.27}] [expr {$row2 - 2.01}]
set sxs {}
foreach k {0 1 2 3} {lappend sxs $ss_x($k) $st_x($k)}
ring_gaps $sxs $rows 1.67 $nmos_ring
set exs {}
foreach i {0 1 2 3 4 5 6 7} {lappend exs $ex_x($i)}
ring_gaps $exs $rowe 1.17 $nmos_ring

# NMOS GATE PADS
# The generator's gate pads are under the Metal2 area rule, so each is extended outwards over
# its guard ring.
foreach x $sxs {
    rect metal2 [expr {$x - 0.14}] [expr {$rows + 1.075}] [expr {$x + 0.14}] [expr {$rows + 1.6}]
    rect metal2 [expr {$x - 0.14}] [expr {$rows - 1.6}] [expr {$x + 0.14}] [expr {$rows - 1.075}]
}
foreach i {0 1 2 3 4 5 6 7} half {0.5 1.0 1.0 0.5 0.5 1.0 1.0 0.5} {
    set x $ex_x($i)
    rect metal2 [expr {$x - 0.14}] [expr {$rowe + $half + 0.075}] [expr {$x + 0.14}] [expr {$rowe + $half + 0.6}]
    rect metal2 [expr {$x - 0.14}] [expr {$rowe - $half - 0.6}] [expr {$x + 0.14}] [expr {$rowe - $half - 0.075}]
}

# VDDA
foreach y [list $row1 $row2] {
    set yv [expr {$y + 0.5}]
    hwire metal3 $yv [expr {$unit_x(0) - $ud - 0.8}] [expr {$unit_x(3) + $ud + 0.8}]
    foreach col {0 1 2 3} {
        via via2 [expr {$unit_x($col) + $ud}] $yv
    }
    foreach col {0 3} {
        via via2 [expr {$unit_x($col) - $ud}] $yv
        via via2 $unit_x($col) [expr {$y + $ug}]
        vwire metal3 $unit_x($col) $yv [expr {$y + $ug}]
    }
    foreach col {0 2} {
        stack12 [expr {$unit_x($col) + ($unit_pitch_x / 2.0)}] $yv
    }
}
set vdda_x [expr {$unit_x(0) - $ud - 0.6}]
via via3 $vdda_x [expr {$row1 + 0.5}]
via via3 $vdda_x [expr {$row2 + 0.5}]
vwire metal4 $vdda_x [expr {$row1 + 0.5}] [expr {$row2 + 0.5}]
pin vdda metal3 [expr {$unit_x(0) - $ud - 0.4}] [expr {$row1 + 0.5}] 1

# Cascode dummies tie every terminal to a metal3 plate fed from the row above.
foreach i {0 5} {
    set x $casc_x($i)
    rect metal3 [expr {$x - $kd - 0.2}] [expr {$rowk + 0.7}] [expr {$x + $kd + 0.2}] [expr {$rowk + 1.87}]
    via via2 [expr {$x - $kd}] [expr {$rowk + 0.9}]
    via via2 [expr {$x + $kd}] [expr {$rowk + 0.9}]
    via via2 $x [expr {$rowk + $ug}]
    via via3 $x [expr {$rowk + 1.2}]
    via via3 $x [expr {$row2 + 0.5}]
    vwire metal4 $x [expr {$rowk + 1.2}] [expr {$row2 + 0.5}]
}

# UNIT GATE
foreach y [list $row1 $row2] {
    set yg [expr {$y + $ug}]
    hwire metal3 $yg [expr {$unit_x(1) - 7.39 + 0.145}] [expr {$unit_x(2) + 7.39 - 0.145}]
    via via2 $unit_x(1) $yg
    via via2 $unit_x(2) $yg
    via via3 $centre_x $yg
}
vwire metal4 $centre_x [expr {$row1 + $ug}] [expr {$row2 + $ug}]
pin gp metal3 [expr {$centre_x - 2.0}] [expr {$row1 + $ug}] 3

# UNIT DRAINS TO CASCODE SOURCES
# Each unit drain jogs on metal3 to the column of its cascode source and drops on metal4.
proc unit_drain {unit_xc y yj k} {
    global ud kd casc_x rowk
    set xd [expr {$unit_xc - $ud}]
    set xs [expr {$casc_x([expr {$k + 1}]) + $kd}]
    via via2 $xd [expr {$y + $yj}]
    hwire metal3 [expr {$y + $yj}] $xd $xs
    via via3 $xs [expr {$y + $yj}]
    vwire metal4 $xs [expr {$y + $yj}] $rowk
    stack23 $xs $rowk
}
unit_drain $unit_x(1) $row1 -0.8 0
unit_drain $unit_x(2) $row1 -0.8 1
unit_drain $unit_x(2) $row2 -1.2 2
unit_drain $unit_x(1) $row2 -0.6 3

# CASCODE GATE
set ykg [expr {$rowk + $ug}]
hwire metal3 $ykg [expr {$casc_x(1) - 1.39 + 0.145}] [expr {$casc_x(4) + 1.39 - 0.145}]
foreach i {1 2 3 4} {
    via via2 $casc_x($i) $ykg
}
pin vcp metal3 [expr {$casc_x(2) + 2.55}] $ykg 4

# CASCODE DRAINS TO STEERING PAIRS
foreach k {0 1 2 3} {
    set xd [expr {$casc_x([expr {$k + 1}]) - $kd}]
    stack23 $xd $rowk
    vwire metal4 $xd $rowk $rows
    via via3 $xd $rows
    hwire metal3 $rows $xd [expr {$st_x($k) + $sd}]
    via via2 [expr {$ss_x($k) + $sd}] $rows
    via via2 [expr {$st_x($k) + $sd}] $rows
}

# SINGLE AND TRIPLE BUSES
set single_y [expr {$rows + 0.6}]
set triple_y [expr {$rows - 0.6}]
hwire metal3 $single_y [expr {$ss_x(0) - $sd}] [expr {$ss_x(3) - $sd}]
hwire metal3 $triple_y [expr {$st_x(0) - $sd}] [expr {$st_x(3) - $sd}]
foreach k {0 1 2 3} {
    via via2 [expr {$ss_x($k) - $sd}] $single_y
    via via2 [expr {$st_x($k) - $sd}] $triple_y
}

# STEERING GATES
foreach k {0 1 2 3} {
    via via2 $ss_x($k) [expr {$rows + $sg2}] 0.29
    rect metal3 [expr {$ss_x($k) - 0.145}] [expr {$rows + $sg2 - 0.145}] \
        [expr {$ss_x($k) + 0.145}] [expr {$rows + $sg2 + 0.4}]
    pin s$k metal3 $ss_x($k) [expr {$rows + $sg2 + 0.15}] [expr {7 + $k}]
    via via2 $st_x($k) [expr {$rows + $sg2}] 0.29
    rect metal3 [expr {$st_x($k) - 0.145}] [expr {$rows + $sg2 - 0.145}] \
        [expr {$st_x($k) + 0.145}] [expr {$rows + $sg2 + 0.4}]
    pin s${k}b metal3 $st_x($k) [expr {$rows + $sg2 + 0.15}] [expr {11 + $k}]
}

# EXCHANGE ROW LINKS
# Neighbouring strips that share a net are joined on metal3 along the row centre.
proc link {i j} {
    global ex_x rowe sd
    set x1 [expr {$ex_x($i) + $sd}]
    set x2 [expr {$ex_x($j) - $sd}]
    via via2 $x1 $rowe
    via via2 $x2 $rowe
    hwire metal3 $rowe $x1 $x2
}
link 0 1
link 1 2
link 2 3
link 4 5
link 5 6
link 6 7

# Triple and single buses of the two rows meet on metal4.
set xt [expr {($ex_x(1) + $ex_x(2)) / 2.0}]
via via3 $xt $rowe
via via3 $xt $triple_y
vwire metal4 $xt $rowe $triple_y
set xs1 [expr {($ex_x(5) + $ex_x(6)) / 2.0}]
via via3 $xs1 $rowe
via via3 $xs1 $single_y
vwire metal4 $xs1 $rowe $single_y

# EXCHANGE GATES
# xb is taken from the top pads and x from the bottom pads. The sense devices are shorter, so
# metal3 stubs lift their pads to the line.
set xb_y [expr {$rowe + $sg2}]
set x_y [expr {$rowe - $sg2}]
hwire metal3 $xb_y $ex_x(0) $ex_x(5)
hwire metal3 $x_y $ex_x(2) $ex_x(7)
foreach i {1 5} {
    via via2 $ex_x($i) $xb_y
}
foreach i {0 4} {
    via via2 $ex_x($i) [expr {$rowe + $sg1}]
    vwire metal3 $ex_x($i) [expr {$rowe + $sg1}] $xb_y 0.29
}
foreach i {2 6} {
    via via2 $ex_x($i) $x_y
}
foreach i {3 7} {
    via via2 $ex_x($i) [expr {$rowe - $sg1}]
    vwire metal3 $ex_x($i) [expr {$rowe - $sg1}] $x_y 0.29
}
pin xb metal3 [expr {($ex_x(2) + $ex_x(3)) / 2.0}] $xb_y 16
pin x metal3 [expr {($ex_x(4) + $ex_x(5)) / 2.0}] $x_y 15

# CHANNEL UNDER THE SWITCHES
set track_v    [expr {$channel_top}]
set track_qa   [expr {$channel_top - 0.6}]
set track_qb   [expr {$channel_top - 1.2}]
set track_topb [expr {$channel_top - 1.8}]
set track_topa [expr {$channel_top - 2.4}]

proc drop {x y_from y_to} {
    stack23 $x $y_from
    vwire metal4 $x $y_from $y_to
    via via3 $x $y_to
}

# vtriple and vsingle join their two sense switches on the first track.
set vt1 [expr {$ex_x(0) - $sd}]
set vt2 [expr {$ex_x(3) + $sd}]
set vs1 [expr {$ex_x(4) - $sd}]
set vs2 [expr {$ex_x(7) + $sd}]
foreach x [list $vt1 $vt2 $vs1 $vs2] {
    drop $x $rowe $track_v
}
hwire metal3 $track_v $vt1 $vt2
hwire metal3 $track_v $vs1 $vs2
pin vtriple metal3 [expr {$vt1 + 2.0}] $track_v 6
pin vsingle metal3 [expr {$vs1 + 2.0}] $track_v 5

# Resistor taps run left along their tracks, then down to their bars.
set left_x(topa) [expr {$bar_left - 0.9}]
set left_x(topb) [expr {$bar_left - 1.5}]
set left_x(qb)   [expr {$bar_left - 2.1}]
set left_x(qa)   [expr {$bar_left - 2.7}]
proc tap {net x_row track bar_y} {
    global rowe left_x bar_left
    set x_mid $x_row
    via via3 $x_mid $rowe
    vwire metal4 $x_mid $rowe $track
    via via3 $x_mid $track
    hwire metal3 $track $left_x($net) $x_mid
    via via3 $left_x($net) $track
    vwire metal4 $left_x($net) $track $bar_y
    via via3 $left_x($net) $bar_y
    hwire metal3 $bar_y $left_x($net) $bar_left
    via via2 $bar_left $bar_y
    pin $net metal3 [expr {$x_mid - 1.0}] $track
}
tap qa   [expr {($ex_x(0) + $ex_x(1)) / 2.0}] $track_qa   $bar_y(4)
tap qb   [expr {($ex_x(2) + $ex_x(3)) / 2.0}] $track_qb   $bar_y(3)
tap topb [expr {($ex_x(4) + $ex_x(5)) / 2.0}] $track_topb $bar_y(2)
tap topa [expr {($ex_x(6) + $ex_x(7)) / 2.0}] $track_topa $bar_y(1)

# MIDDLE NODES OF RA AND RB
via via2 $bar_right $bar_y(1)
via via2 $bar_right $bar_y(4)
vwire metal3 $bar_right $bar_y(1) $bar_y(4) 0.29
vwire metal2 $bar_right $bar_y(2) $bar_y(3) 0.3

# JUNCTION DIODES
# Collector and base are joined by a metal1 loop on the left of each junction. The dummies
# also tie their emitter into the loop.
proc diode_loop {x y} {
    rect metal1 [expr {$x - 1.6}] [expr {$y - 1.26}] [expr {$x - 1.3}] [expr {$y + 1.25}]
    rect metal1 [expr {$x - 1.6}] [expr {$y + 1.01}] [expr {$x - 0.6}] [expr {$y + 1.25}]
    rect metal1 [expr {$x - 1.6}] [expr {$y - 1.26}] [expr {$x - 0.6}] [expr {$y - 1.02}]
}
foreach i {0 1 2 3} {
    diode_loop $npn_x($i) $rowq
    via via2 $npn_x($i) $rowq
}
foreach i {0 3} {
    rect metal1 [expr {$npn_x($i) - 1.6}] [expr {$rowq - 0.15}] [expr {$npn_x($i) - 0.2}] [expr {$rowq + 0.15}]
}
set qa_y [expr {$rowq + 0.6}]
set qb_y [expr {$rowq - 0.6}]
stack12 [expr {$npn_x(1) - 1.45}] $qa_y
stack12 [expr {$npn_x(2) - 1.45}] $qb_y
foreach net {qa qb} ynet [list $qa_y $qb_y] bar [list $bar_y(4) $bar_y(3)] ix {1 2} {
    vwire metal4 $left_x($net) $bar $ynet
    via via3 $left_x($net) $ynet
    hwire metal3 $ynet $left_x($net) [expr {$npn_x($ix) - 1.45}]
}

# VSS
# One metal3 spine on the left takes the dummy bars, the emitters and both switch rows' rings.
set vss_x [expr {$bar_left - 3.9}]
set vss_right [expr {$bar_right + 1.6}]
vwire metal3 $vss_x $rows $rowq
hwire metal3 $rowq $vss_x $vss_right
foreach i {0 5} {
    hwire metal2 $bar_y($i) $vss_x $bar_left 0.3
    via via2 $vss_x $bar_y($i)
    hwire metal2 $bar_y($i) $bar_right $vss_right 0.3
}
vwire metal2 $vss_right $bar_y(0) $rowq 0.3
via via2 $vss_right $rowq
foreach y [list $rows $rowe] x0 [list $ss_x(0) $ex_x(0)] {
    rect metal1 [expr {$vss_x - 0.2}] [expr {$y - 0.15}] [expr {$x0 - $nmos_ring + 0.1}] [expr {$y + 0.15}]
    stack12 $vss_x $y
}
pin vss metal3 $vss_x [expr {$rowq + 2.0}] 2

# OUTPUT
select top cell
gds write $out
quit -noprompt
