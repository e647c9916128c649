# ---------------------------------------------------------------- bias.tcl
# Bias layout: common-centroid beta multiplier with start-up
# ----------------------------------------------------------------

crashbackups stop
drc off
snap internal

# start from nothing, since a bias.mag left here would be read back
file delete -force bias.mag

# ---------------------------------------------------------------- devices
# Each device shape is generated once in a scratch cell and renamed, so its
# .mag cannot clash with another block's generated cells in build/layout.

load bias_devices -silent
set fet_options {topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0}
set variants {}
foreach {variant kind size} {
    core     sg13_hv_nmos {w 10  l 2  nf 4}
    edge     sg13_hv_nmos {w 10  l 2  nf 1}
    rim      sg13_hv_nmos {w 2   l 2  nf 4}
    half     sg13_hv_nmos {w 10  l 2  nf 2}
    cascode  sg13_hv_nmos {w 10  l 1  nf 1}
    pull     sg13_hv_nmos {w 2   l 1  nf 1}
    mirror   sg13_hv_pmos {w 1   l 2  nf 1}
    diode    sg13_hv_pmos {w 0.5 l 5  nf 1}
    bleed    sg13_hv_pmos {w 0.3 l 10 nf 1}
    resistor rppd         {w 1   l 56 nx 1}
} {
    box 0 0 0 0
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::$kind $variant {*}$size m 1 guard 0 bar 0 vias 0 doports 0
    } else {
        magic::gencell sg13g2::$kind $variant {*}$size m 1 {*}$fet_options
    }
    cellname rename [instance list celldef $variant] bias_$variant
    lappend variants bias_$variant
}

load bias -silent

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc place {variant x y} {
    box $x $y $x $y
    getcell bias_$variant child 0 0 parent $x $y
}

# Metal1 under a via1 comes from the strip or pad it lands on
proc via1 {x y} {
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# a lone stack needs a longer Metal2 pad for the minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# wires are 0.3 um wide and run 0.15 um past their end points
proc hwire {layer x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}

# Metal1 strap as wide as a contacted S/D strip
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# widens a gate contact upwards for a via1 and lands it
proc gate_via {x bar_bottom} {
    rect metal1 [expr {$x - 0.195}] $bar_bottom [expr {$x + 0.195}] [expr {$bar_bottom + 0.29}]
    via1 $x [expr {$bar_bottom + 0.145}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# 1 um tap ring outside the box, Metal1 over it
proc ring {tap contact x1 y1 x2 y2} {
    foreach {a b c d} [list [expr {$x1 - 1}] [expr {$y1 - 1}] $x1 [expr {$y2 + 1}] \
                            $x2 [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}] \
                            $x1 [expr {$y1 - 1}] $x2 $y1 \
                            $x1 $y2 $x2 [expr {$y2 + 1}]] {
        rect $tap $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 - 0.68}] [expr {$y1 - 0.68}] [expr {$x1 - 0.32}] [expr {$y2 + 0.68}] \
                            [expr {$x2 + 0.32}] [expr {$y1 - 0.68}] [expr {$x2 + 0.68}] [expr {$y2 + 0.68}] \
                            [expr {$x1 - 0.68}] [expr {$y1 - 0.68}] [expr {$x2 + 0.68}] [expr {$y1 - 0.32}] \
                            [expr {$x1 - 0.68}] [expr {$y2 + 0.32}] [expr {$x2 + 0.68}] [expr {$y2 + 0.68}]] {
        rect $contact $a $b $c $d
    }
}

# ---------------------------------------------------------------- floor plan

set column_pitch 11.0
set row_pitch    12.0
set finger_pitch 2.38

# trunks beside the array, Metal3
set ns_x   -10.6
set nd_x   32.4
set vbn_x  33.2

# vss spines beside the array, Metal1
set left_spine  {-9.8 -8.49}
set right_spine {30.49 31.7}

set upper_y    40.5
set mirror_y   52.62
set bleed_y    54.82

# p-tap ring around the NMOS devices and the resistors (inner edges)
set ptap {-18.9 -12.2 34.5 47.0}
# n-tap ring around the PMOS devices (inner edges)
set ntap {-3.5 50.82 27.0 56.02}

# ---------------------------------------------------------------- NMOS pair
# Three rows of three 40/2 devices, M3 in the centre and its eight copies
# around it, so both share one centroid. Strips 0, 2 and 4 of each device are
# sources, 1 and 3 drains. Metal2 buses cross every row and pick their strips
# up with via1. Single-finger dummies close each row, and rows of 2 um dummies
# lie above and below.

proc bus_offset {row net} {
    if {$row == 1} {
        return [dict get {nd 3.0 vbn 1.0 vss -1.0 ns -3.0} $net]
    }
    return [dict get {nd 2.0 ns -2.0} $net]
}

for {set row 0} {$row < 3} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set column 0} {$column < 3} {incr column} {
        set x [expr {$column * $column_pitch}]
        place core $x $y
        set centre [expr {$row == 1 && $column == 1}]
        for {set strip 0} {$strip <= 4} {incr strip} {
            set strip_x [expr {$x + ($strip - 2) * $finger_pitch}]
            if {$centre} {
                set net [expr {$strip % 2 ? "vbn" : "vss"}]
            } else {
                set net [expr {$strip % 2 ? "nd" : "ns"}]
            }
            via1 $strip_x [expr {$y + [bus_offset $row $net]}]
        }
    }

    # gates: one Metal1 bar over the row, out to the vbn trunk on Metal2
    set last_x [expr {2 * $column_pitch}]
    rect metal1 -4.55 [expr {$y + 5.045}] [expr {$last_x + 5.495}] [expr {$y + 5.205}]
    gate_via [expr {$last_x + 5.3}] [expr {$y + 5.045}]
    hwire metal2 [expr {$last_x + 5.3}] $vbn_x [expr {$y + 5.19}]
    via2 $vbn_x [expr {$y + 5.19}]

    set ns_y [expr {$y + [bus_offset $row ns]}]
    hwire metal2 $ns_x [expr {$last_x + 2 * $finger_pitch}] $ns_y
    via2 $ns_x $ns_y
    set nd_y [expr {$y + [bus_offset $row nd]}]
    hwire metal2 [expr {-$finger_pitch}] $nd_x $nd_y
    via2 $nd_x $nd_y

    # dummies closing the row, every terminal on vss
    foreach x [list [expr {-4.91 - 1.18 - 1.34}] [expr {$last_x + 4.91 + 1.18 + 1.34}]] {
        place edge $x $y
        rect metal1 [expr {$x - 1.32}] [expr {$y + 4.7}] [expr {$x + 1.32}] [expr {$y + 5.205}]
    }
}

# M3 drain and source, centre row only
set centre_x $column_pitch
set centre_y $row_pitch
hwire metal2 [expr {$centre_x - $finger_pitch}] $vbn_x [expr {$centre_y + 1.0}]
via2 $vbn_x [expr {$centre_y + 1.0}]
hwire metal2 [expr {$centre_x - 2 * $finger_pitch}] 31.1 [expr {$centre_y - 1.0}]
via1 31.1 [expr {$centre_y - 1.0}]

# dummy rows, covered by one Metal1 band each
foreach {rim_y band_bottom band_top} {-8.0 -9.025 -6.795 32.0 30.975 33.205} {
    for {set column 0} {$column < 3} {incr column} {
        place rim [expr {$column * $column_pitch}] $rim_y
    }
    rect metal1 [lindex $left_spine 0] $band_bottom [lindex $right_spine 1] $band_top
}

rect metal1 [lindex $left_spine 0]  [lindex $ptap 1] [lindex $left_spine 1]  33.205
rect metal1 [lindex $right_spine 0] [lindex $ptap 1] [lindex $right_spine 1] 33.205

# Tap strips between the rows join the two spines. Without them the centre
# of the array lay more than 20 um from a substrate tie (LU.b).
foreach gap_y {6.1 18.1} {
    rect hvptap  -9.8 [expr {$gap_y - 0.35}] 31.7 [expr {$gap_y + 0.35}]
    rect metal1  -9.8 [expr {$gap_y - 0.35}] 31.7 [expr {$gap_y + 0.35}]
    rect hvptapc -9.6 [expr {$gap_y - 0.18}] 31.5 [expr {$gap_y + 0.18}]
}

vwire metal3 $nd_x  2.0  37.5
vwire metal3 $vbn_x 5.19 46.1

# ---------------------------------------------------------------- NMOS cascodes, cascode bias and start-up
# Left to right: M20, M21, M23, M22, M12. Sources on vss drop to the upper
# dummy band.

place half    0.0  $upper_y
place pull    4.5  [expr {$upper_y + 2.0}]
place cascode 7.0  $upper_y
place cascode 9.5  $upper_y
place half    14.5 $upper_y

set strip_bottom [expr {$upper_y - 5.025}]
foreach x {-2.38 2.38 12.12 16.88} {
    strap $x 33.205 [expr {$strip_bottom + 0.1}]
}
strap 3.81 33.205 [expr {$upper_y + 1.1}]

# gates
set bar_bottom [expr {$upper_y + 5.045}]
set bar_top    [expr {$upper_y + 5.205}]
rect metal1 -2.17 $bar_bottom 2.17  $bar_top
rect metal1 12.33 $bar_bottom 16.67 $bar_top
rect metal1 6.52  $bar_bottom 9.98  $bar_top

# M22 is a diode: drain strip to the shared gate bar
rect metal1 8.68 [expr {$upper_y + 4.7}] 8.94 $bar_top

# vbn: both gate bars and the M22 source, over the devices to the trunk
set vbn_track [expr {$upper_y + 5.6}]
foreach x {-1.19 15.69} {
    gate_via $x $bar_bottom
    vwire metal2 $x [expr {$bar_bottom + 0.145}] $vbn_track
}
via1 10.19 [expr {$upper_y + 4.0}]
vwire metal2 10.19 [expr {$upper_y + 4.0}] $vbn_track
hwire metal2 -1.19 $vbn_x $vbn_track
via2 $vbn_x $vbn_track

# kick: M20 drain to the M21 gate
set kick_y [expr {$upper_y + 3.125}]
via1 0.0 $kick_y
hwire metal2 0.0 4.5 $kick_y
rect metal1 4.305 [expr {$kick_y - 0.145}] 4.695 [expr {$kick_y + 0.145}]
via1 4.5 $kick_y
via2 0.0 $kick_y

# vbp: M21 drain to M23 drain on Metal1
rect metal1 5.06 [expr {$upper_y + 1.7}] 6.44 [expr {$upper_y + 2.1}]

# nd to its trunk
via1 7.69 [expr {$upper_y - 3.0}]
hwire metal2 7.69 $nd_x [expr {$upper_y - 3.0}]
via2 $nd_x [expr {$upper_y - 3.0}]

set riser_y [expr {$upper_y + 4.0}]
stack 6.31 $riser_y
stack 8.81 $riser_y
stack 14.5 $kick_y

# ---------------------------------------------------------------- PMOS mirror
# M1 and M2 are each split into two 1u/2u halves, placed A B B A between two
# dummies, so the pair shares one centroid. The cascode bias diode M13 sits at
# the right end of the row.

set mirror_strip_bottom [expr {$mirror_y - 0.525}]
set mirror_middle       [expr {$mirror_y - 0.095}]
set mirror_gate         [expr {$mirror_y + 0.545}]
set vbp_bus             [expr {$mirror_y + 1.2}]
set low_bus             [expr {$mirror_y - 1.2}]

foreach x {-1.0 2.4 5.8 9.2 12.6 16.0} {
    place mirror $x $mirror_y
}
place diode 22.5 $mirror_y

# dummies: strips and gate tied
foreach x {-1.0 16.0} {
    rect metal1 [expr {$x - 1.32}] [expr {$mirror_y + 0.2}] [expr {$x + 1.32}] [expr {$mirror_y + 0.705}]
}

# sources down to the n-tap ring
foreach x {-2.19 0.19 1.21 4.61 10.39 13.79 14.81 17.19} {
    strap $x [lindex $ntap 1] [expr {$mirror_strip_bottom + 0.1}]
}
strap 19.81 [lindex $ntap 1] [expr {$mirror_y - 0.175}]

# vbp: gate bar and M1 drains
rect metal1 1.42 $mirror_gate 13.58 [expr {$mirror_gate + 0.16}]
gate_via 2.4 $mirror_gate
vwire metal2 2.4 [expr {$mirror_gate + 0.145}] $vbp_bus
foreach x {3.59 11.41} {
    via1 $x $mirror_middle
    vwire metal2 $x $mirror_middle $vbp_bus
}
hwire metal2 2.4 11.41 $vbp_bus
via2 6.31 $vbp_bus
vwire metal3 6.31 $riser_y $vbp_bus

# vbnc: M2 drains
foreach x {6.99 8.01} {
    via1 $x $mirror_middle
    vwire metal2 $x $mirror_middle $low_bus
}
hwire metal2 6.99 8.81 $low_bus
via2 8.81 $low_bus
vwire metal3 8.81 $riser_y $low_bus

# vbpc: M13 is a diode, drain strip to gate contact
rect metal1 24.8 [expr {$mirror_y + 0.085}] 25.32 [expr {$mirror_y + 0.455}]
via1 25.19 $mirror_middle
vwire metal2 25.19 $mirror_middle $low_bus
hwire metal2 14.5 25.19 $low_bus
via2 14.5 $low_bus
vwire metal3 14.5 $kick_y $low_bus

# ---------------------------------------------------------------- start-up diodes
# M15 (kick, drain on the left) and M14 (bleed1), both diodes, in a second row.

place bleed 5.0  $bleed_y
place bleed 16.5 $bleed_y

set bleed_strip_bottom [expr {$bleed_y - 0.175}]
set bleed_strip_top    [expr {$bleed_y - 0.015}]
set bleed_gate_top     [expr {$bleed_y + 0.355}]

rect metal1 -0.32 $bleed_strip_bottom 0.2 $bleed_gate_top
rect metal1 10.06 $bleed_strip_bottom 11.44 $bleed_strip_top
rect metal1 11.18 $bleed_strip_bottom 11.7 $bleed_gate_top

# M14 source steps clear of its gate contact before rising to the ring
rect metal1 21.56 $bleed_strip_bottom 22.6 $bleed_strip_top
rect metal1 22.2 $bleed_strip_bottom 22.6 [lindex $ntap 3]

stack 0.0 [expr {$bleed_y + 0.09}]
vwire metal3 0.0 $kick_y [expr {$bleed_y + 0.09}]

# ---------------------------------------------------------------- resistor
# R1 between two dummies of the same shape. The dummies are on vss at both
# ends, R1 on vss at the bottom and ns at the top.

set resistor_y 17.5
set head_top    [expr {$resistor_y + 28.2}]
set head_bottom [expr {$resistor_y - 28.2}]
foreach x {-17.0 -15.0 -13.0} {
    place resistor $x $resistor_y
    rect metal1 [expr {$x - 0.48}] [lindex $ptap 1] [expr {$x + 0.48}] [expr {$head_bottom + 0.05}]
    if {$x != -15.0} {
        rect metal1 [expr {$x - 0.48}] [expr {$head_top - 0.05}] [expr {$x + 0.48}] [lindex $ptap 3]
    }
}
set ns_head [expr {$head_top + 0.145}]
rect metal1 -15.48 $head_top -14.52 [expr {$head_top + 0.29}]
via1 -15.0 $ns_head
hwire metal2 -15.0 $ns_x $ns_head
via2 $ns_x $ns_head
vwire metal3 $ns_x -2.0 $ns_head

# Magic writes rppd without EXTBlock (111/0), which the kit's deck and Magic's
# own reading of the GDS both need. One mask hint covers all three resistors.
property MASKHINTS_EXTBLOCK "-18.0 [expr {$resistor_y - 28.61}] -12.0 [expr {$resistor_y + 28.61}]"

# ---------------------------------------------------------------- wells and rings

ring hvptap hvptapc {*}$ptap
ring hvntap hvntapc {*}$ntap
lassign $ntap left bottom right top
rect nwell [expr {$left - 1.62}] [expr {$bottom - 1.62}] [expr {$right + 1.62}] [expr {$top + 1.62}]

# ---------------------------------------------------------------- ports

pin vdd  metal1 [expr {$left - 1}] [expr {$bottom + 1}] $left [expr {$bottom + 2}] 1
pin vss  metal1 [expr {[lindex $ptap 0] - 1}] 10.0 [lindex $ptap 0] 11.0 2
pin vbp  metal3 6.16 46.5 6.46 47.0 3
pin vbpc metal3 14.35 46.5 14.65 47.0 4

# ---------------------------------------------------------------- output

select top cell
cellname delete bias_devices
writeall force bias {*}$variants
gds write bias
quit -noprompt
