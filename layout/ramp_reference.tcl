# ---------------------------------------------------------------- ramp_reference.tcl
# Ramp reference layout: interleaved diodes, pair, resistor string
# ----------------------------------------------------------------

crashbackups stop
drc off
snap internal

# start from nothing, since a ramp_reference.mag left here would be read back
file delete -force ramp_reference.mag

# ---------------------------------------------------------------- devices
# Each device shape is generated once in a scratch cell and renamed, so its
# .mag cannot clash with another block's generated cells in build/layout.

load reference_devices -silent
set fet_options {guard 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0}
set variants {}
foreach {variant kind size} {
    unit_top    sg13_hv_pmos {w 0.3  l 7.8  nf 1 topc 1 botc 0}
    unit_bottom sg13_hv_pmos {w 0.3  l 7.8  nf 1 topc 0 botc 1}
    pair_top    sg13_hv_pmos {w 5    l 4    nf 1 topc 1 botc 0}
    pair_bottom sg13_hv_pmos {w 5    l 4    nf 1 topc 0 botc 1}
    tail        sg13_hv_pmos {w 1    l 2    nf 2 topc 1 botc 0}
    cascode     sg13_hv_pmos {w 2    l 1    nf 1 topc 1 botc 0}
    diode       sg13_hv_pmos {w 0.5  l 4    nf 1 topc 1 botc 0}
    switch      sg13_hv_pmos {w 1    l 0.5  nf 1 topc 0 botc 1}
    load        sg13_hv_nmos {w 4    l 8    nf 1 topc 1 botc 0}
    pass        sg13_hv_nmos {w 5    l 2    nf 2 topc 1 botc 0}
    resistor    rppd         {w 1    l 51   nx 1}
    capacitor   cap_cmim     {w 25.8 l 25.8}
} {
    box 0 0 0 0
    if {$kind eq "rppd"} {
        magic::gencell sg13g2::$kind $variant {*}$size m 1 guard 0 bar 0 vias 0 doports 0
    } elseif {$kind eq "cap_cmim"} {
        magic::gencell sg13g2::$kind $variant {*}$size m 1 doports 0
    } else {
        magic::gencell sg13g2::$kind $variant {*}$size m 1 {*}$fet_options
    }
    cellname rename [instance list celldef $variant] reference_$variant
    lappend variants reference_$variant
}

load ramp_reference -silent

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc place {variant x y {orientation ""}} {
    box $x $y $x $y
    getcell reference_$variant {*}$orientation child 0 0 parent $x $y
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

# Metal1 pad for a via1 on a strip narrower than the via needs
proc pad1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

# a lone stack needs a longer Metal2 pad for the minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# wires are 0.3 um wide and run 0.15 um past their end points
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal1 strap as wide as a contacted S/D strip
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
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
# The PMOS well holds the diode array on top and the pair below it, with the
# tail and the cascode bias diode to the right of the pair. Under it, inside
# the p-tap ring, the NMOS row sits above the resistors, and the capacitor
# lies to their right.

set unit_pitch   8.9
set row_pitch    1.1
set array_y      39.1
set pair_pitch   5.2
set pair_y       28.6
set upper_y      [expr {$pair_y + 6.0}]
set nmos_y       16.8
set nmos_pitch   9.2
set resistor_x   22.0
set resistor_y   1.6

# Metal2 and Metal3 tracks
set vbpr_y       [expr {$array_y - 1.3}]
set left_gate_x  -2.0
set right_gate_x 82.1
set fine_y       48.9
set tail_x       29.0
set mirror_x     29.6
set amp_x        30.2
set vbpcr_x      32.09
set vbpr_x       44.7
set vsense_x     22.0
set drop_x       48.0
set vsense_y     21.5
set amp_y        20.15

# rings (inner edges)
set ntap {-5.2 24.82 92.0 50.5}
set ptap {-5.2 0.0 49.0 21.0}

# ---------------------------------------------------------------- diode array
# M8 (A, gate on vbpr) and M9 (B, gate on fine_gate) are 40 units each of
# 0.3/7.8, ten rows of eight between two dummies, in a checkerboard that
# runs on through the dummies. Pads between neighbours are shared, vdd and
# vbpr in turn. A gates are contacted into the odd channels between rows and
# B gates into the even ones, so every channel is one Metal1 band. Each
# dummy is shorted to the band that its gate lies in.

proc unit_x {column} { expr {$column * $::unit_pitch} }
proc unit_y {row}    { expr {$::array_y + $row * $::row_pitch} }

# source and drain columns from vdd on the left, the outer two on the first
# and last real pads, clear of the dummies
proc pad_columns {} {
    set columns [list [expr {[unit_x 1] - 4.09}]]
    for {set column 1} {$column < 8} {incr column} {
        lappend columns [expr {[unit_x $column] + 4.45}]
    }
    lappend columns [expr {[unit_x 8] + 4.09}]
}

for {set row 0} {$row < 10} {incr row} {
    set y [unit_y $row]
    for {set column 0} {$column < 10} {incr column} {
        set gate [expr {($column + $row) % 2 ? "A" : "B"}]
        if {($gate eq "A") == ($row % 2 == 0)} {
            place unit_top [unit_x $column] [expr {$y + 0.095}]
        } else {
            place unit_bottom [unit_x $column] [expr {$y - 0.095}]
        }
    }

    # pads shared by neighbours
    for {set column 1} {$column < 8} {incr column} {
        set x [expr {[unit_x $column] + 4.45}]
        rect metal1 [expr {$x - 0.49}] [expr {$y - 0.08}] [expr {$x + 0.49}] [expr {$y + 0.08}]
    }
    foreach x [pad_columns] {
        pad1 $x $y
        via1 $x $y
    }

    # the outer two pads stand alone and need more Metal1 for the minimum area
    rect metal1 [expr {[unit_x 1] - 4.24}] [expr {$y - 0.105}] [expr {[unit_x 1] - 3.6}] [expr {$y + 0.105}]
    rect metal1 [expr {[unit_x 8] + 3.6}] [expr {$y - 0.105}] [expr {[unit_x 8] + 4.24}] [expr {$y + 0.105}]

    # dummies: both pads on to their own gate band
    foreach {column side} {0 -1 9 1} {
        foreach pad {-1 1} {
            set x [expr {[unit_x $column] + $pad * 3.7}]
            rect metal1 $x [expr {$y - $side * 0.08}] [expr {$x + $pad * 0.52}] [expr {$y + $side * 0.45}]
        }
    }
}

# gate channels, each with its via to the A or B riser
for {set channel 0} {$channel <= 10} {incr channel} {
    set riser [expr {$channel % 2 ? $left_gate_x : $right_gate_x}]
    set left  [expr {[unit_x 0] - 3.88}]
    set right [expr {[unit_x 9] + 3.88}]
    set bottom [expr {$channel == 0  ? [unit_y 0] - 0.45 : [unit_y [expr {$channel - 1}]] + 0.29}]
    set top    [expr {$channel == 10 ? [unit_y 9] + 0.45 : [unit_y $channel] - 0.29}]
    rect metal1 $left $bottom $right $top

    # the outer channels are single contact strips, so their pads grow outwards
    if {$channel == 0} {
        set via_y [expr {$top - 0.15}]
        rect metal1 [expr {$riser - 0.15}] [expr {$top - 0.3}] [expr {$riser + 0.15}] $top
    } elseif {$channel == 10} {
        set via_y [expr {$bottom + 0.15}]
        rect metal1 [expr {$riser - 0.15}] $bottom [expr {$riser + 0.15}] [expr {$bottom + 0.3}]
    } else {
        set via_y [expr {($bottom + $top) / 2}]
    }
    via1 $riser $via_y
    set riser_end($channel) $via_y
}

# vbpr: drain columns and the A riser down to one bus under the array
hwire metal2 $left_gate_x 90.44 $vbpr_y
vwire metal2 $left_gate_x $vbpr_y $riser_end(9)
foreach {- x} [pad_columns] {
    if {$x ne ""} { vwire metal2 $x $vbpr_y [unit_y 9] }
}

# vdd: source columns up to the n-tap ring
set ring_top_y [expr {[lindex $ntap 3] + 0.5}]
foreach {x -} [pad_columns] {
    vwire metal2 $x [unit_y 0] $ring_top_y
    via1 $x $ring_top_y
}

# fine_gate: B riser out to the switches
vwire metal2 $right_gate_x $riser_end(0) $riser_end(10)
hwire metal2 $right_gate_x 88.75 $fine_y

# ---------------------------------------------------------------- fine-mode switches
# M11 (left) and M10 share their fine_gate pads. Gates are contacted below.

set switch_y 48.5
place switch 87.5 $switch_y
place switch 90.0 $switch_y

rect metal1 87.81 [expr {$switch_y + 0.3}] 89.69 [expr {$switch_y + 0.525}]
pad1 88.75 $fine_y
via1 88.75 $fine_y

strap 87.06 [expr {$switch_y + 0.5}] [lindex $ntap 3]
via1 90.44 [expr {$switch_y - 0.1}]
vwire metal2 90.44 $vbpr_y [expr {$switch_y - 0.1}]

# gate pads, large enough for the Metal1 minimum area
foreach x {87.5 90.0} {
    rect metal1 [expr {$x - 0.23}] [expr {$switch_y - 0.9}] [expr {$x + 0.23}] [expr {$switch_y - 0.545}]
}

# ---------------------------------------------------------------- input pair
# M3 (A, vramp0) and M4 (B, vsense), four 5/4 fingers each, as A B B A over
# B A A B between dummies. A gates are contacted on the outer edges, B gates
# into the channel between the rows. Every source is on the left and every
# drain on the right, under Metal2 buses across each row. The dummies are
# shorted to tail.

set rows [list $pair_y {D B A A B D} $upper_y {D A B B A D}]
foreach {y order} $rows {
    set upper [expr {$y == $upper_y}]
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $pair_pitch}]
        set role [lindex $order $column]
        if {($role eq "A") == $upper} {
            place pair_top $x [expr {$y + 0.095}]
        } else {
            place pair_bottom $x [expr {$y - 0.095}]
        }
        set drain_y [expr {$role eq "D" ? $y + 1.5 : ($role eq "A" ? $y : $y - 1.5)}]
        via1 [expr {$x - 2.19}] [expr {$y + 1.5}]
        via1 [expr {$x + 2.19}] $drain_y
    }
    set first_a [expr {[lsearch $order A] * $pair_pitch + 2.19}]
    set first_b [expr {[lsearch $order B] * $pair_pitch + 2.19}]
    hwire metal2 $first_a $mirror_x $y
    hwire metal2 $first_b $amp_x [expr {$y - 1.5}]
    via2 $mirror_x $y
    via2 $amp_x [expr {$y - 1.5}]
}

# tail buses, the lower one out to the M2 drain
hwire metal2 -2.19 $tail_x [expr {$upper_y + 1.5}]
hwire metal2 -2.19 42.88 [expr {$pair_y + 1.5}]
via2 $tail_x [expr {$upper_y + 1.5}]
via2 $tail_x [expr {$pair_y + 1.5}]
vwire metal3 $tail_x [expr {$pair_y + 1.5}] [expr {$upper_y + 1.5}]

# dummy ties across the channel
foreach x [list 0.0 [expr {5 * $pair_pitch}]] {
    rect metal1 [expr {$x - 2.32}] [expr {$pair_y + 2.43}] [expr {$x + 2.32}] [expr {$upper_y - 2.43}]
}

# vsense: B band between the rows
set b_left  [expr {$pair_pitch - 1.98}]
set b_right [expr {4 * $pair_pitch + 1.98}]
rect metal1 $b_left [expr {$pair_y + 2.64}] $b_right [expr {$upper_y - 2.64}]
stack $vsense_x [expr {$pair_y + 3.0}]

# vramp0: A bands above and below, joined on the left
rect metal1 -2.95 [expr {$upper_y + 2.64}] $b_right [expr {$upper_y + 2.94}]
rect metal1 -2.95 [expr {$pair_y - 2.94}] $b_right [expr {$pair_y - 2.64}]
rect metal1 -2.95 [expr {$pair_y - 2.94}] -2.65 [expr {$upper_y + 2.94}]

# ---------------------------------------------------------------- tail and cascode bias
# M1 (two fingers, sources outside) feeds M2, whose drain is the tail bus.
# M13 is the vbpcr diode. Sources drop to the n-tap ring.

set ring_inner [lindex $ntap 1]
set device_y 26.5

place diode 34.28 $device_y
strap 36.47 $ring_inner [expr {$device_y - 0.2}]
rect metal1 31.96 [expr {$device_y - 0.1}] 32.4 [expr {$device_y + 0.455}]
stack $vbpcr_x [expr {$device_y - 0.1}]

place tail 41.5 $device_y
foreach x {39.12 43.88} { strap $x $ring_inner [expr {$device_y - 0.4}] }
rect metal1 39.33 [expr {$device_y + 0.545}] 43.67 [expr {$device_y + 0.705}]
via1 41.5 [expr {$device_y - 0.3}]

set cascode_y 29.8
place cascode 42.19 $cascode_y
via1 41.5 [expr {$cascode_y - 0.8}]
vwire metal2 41.5 [expr {$device_y - 0.3}] [expr {$cascode_y - 0.8}]
via1 42.88 [expr {$pair_y + 1.5}]

# ---------------------------------------------------------------- NMOS row
# Load M5, M6 and the copy M12 between two dummies, then the pass device M7.
# Gates are contacted above, sources drop to the tap strip.

proc load_x {index} { expr {0.3 + $index * $::nmos_pitch} }

for {set index 0} {$index < 5} {incr index} {
    place load [load_x $index] $nmos_y
    strap [expr {[load_x $index] - 4.19}] 14.0 [expr {$nmos_y - 1.9}]
}
foreach index {0 4} {
    set x [load_x $index]
    strap [expr {$x + 4.19}] 14.0 [expr {$nmos_y - 1.9}]
    rect metal1 [expr {$x - 4.32}] [expr {$nmos_y + 1.835}] [expr {$x + 4.32}] [expr {$nmos_y + 2.205}]
}

# mirror: gate band, M5 drain up to it, riser from the pair
set band_y [expr {$nmos_y + 2.125}]
rect metal1 [expr {[load_x 1] - 3.98}] [expr {$nmos_y + 2.045}] [expr {[load_x 3] + 3.98}] [expr {$nmos_y + 2.205}]
strap [expr {[load_x 1] + 4.19}] [expr {$nmos_y + 1.7}] [expr {$nmos_y + 2.205}]
pad1 $mirror_x $band_y
stack $mirror_x $band_y
vwire metal3 $mirror_x $band_y $upper_y

# amp_out: M6 drain and the riser from the pair
set m6_drain [expr {[load_x 2] + 4.19}]
via1 $m6_drain 17.5
hwire metal2 $m6_drain $amp_x 17.5
via2 $amp_x 17.5
vwire metal3 $amp_x 17.5 [expr {$upper_y - 1.5}]

# vbpcr: M12 drain up to M13
via1 $vbpcr_x 17.0
via2 $vbpcr_x 17.0
rect metal2 [expr {$vbpcr_x - 0.15}] 16.75 [expr {$vbpcr_x + 0.15}] 17.25
vwire metal3 $vbpcr_x 17.0 [expr {$device_y - 0.1}]

# M7: sources outside on vsense, drain in the middle on vbpr
set pass_x 44.7
set pass_y [expr {$nmos_y + 0.5}]
place pass $pass_x $pass_y
stack $pass_x 15.5
vwire metal3 $vbpr_x 15.5 $vbpr_y
via2 $vbpr_x $vbpr_y

foreach x {42.32 47.08} { via1 $x 17.0 }
hwire metal2 42.32 $drop_x 17.0
via2 $drop_x 17.0

# amp_out on the M7 gates
rect metal1 42.53 [expr {$pass_y + 2.545}] 46.87 [expr {$pass_y + 2.705}]
rect metal1 43.35 [expr {$pass_y + 2.6}] 43.65 [expr {$amp_y + 0.15}]
via1 43.5 $amp_y
hwire metal2 $amp_x 48.75 $amp_y
via2 $amp_x $amp_y

# vsense from the pair to M7 and the top of R1
via2 $vsense_x $vsense_y
vwire metal3 $vsense_x $vsense_y [expr {$pair_y + 3.0}]
hwire metal2 $vsense_x $drop_x $vsense_y
via2 $drop_x $vsense_y
vwire metal3 $drop_x [expr {$resistor_y + 8.0}] $vsense_y

# tap strip between the NMOS row and the resistors
rect hvptap  -5.2 13.3 49.0 14.0
rect metal1  -5.2 13.3 49.0 14.0
rect hvptapc -5.0 13.47 48.8 13.83

# ---------------------------------------------------------------- resistors
# Four 1/51 strips in series between two dummies, R4 at the bottom and R1 at
# the top. The dummies are on vss at both ends.

for {set index 0} {$index < 6} {incr index} {
    place resistor $resistor_x [expr {$resistor_y + 2.0 * $index}] 90
}
set left_head  [expr {$resistor_x - 25.78}]
set right_head [expr {$resistor_x + 25.78}]
proc strip_y {index} { expr {$::resistor_y + 2.0 * $index} }

# r1 and r3 on the left, r2 on the right
foreach {low high} {3 4 1 2} {
    rect metal1 [expr {$left_head - 0.18}] [expr {[strip_y $low] - 0.48}] [expr {$left_head + 0.08}] [expr {[strip_y $high] + 0.48}]
}
rect metal1 [expr {$right_head - 0.08}] [expr {[strip_y 2] - 0.48}] [expr {$right_head + 0.18}] [expr {[strip_y 3] + 0.48}]

# vss: R4, both dummies
rect metal1 [expr {$right_head - 0.08}] [lindex $ptap 1] [expr {$right_head + 0.18}] [expr {[strip_y 1] + 0.48}]
rect metal1 [expr {$right_head - 0.08}] [expr {[strip_y 5] - 0.48}] [expr {$right_head + 0.18}] 13.3
foreach index {0 5} {
    rect metal1 [lindex $ptap 0] [expr {[strip_y $index] - 0.48}] [expr {$left_head + 0.08}] [expr {[strip_y $index] + 0.48}]
}

# vsense on the R1 head
rect metal1 [expr {$right_head - 0.08}] [expr {[strip_y 4] - 0.15}] [expr {$drop_x + 0.15}] [expr {[strip_y 4] + 0.15}]
stack $drop_x [strip_y 4]

# Magic leaves EXTBlock (111/0) off rppd, and the kit's deck needs it. One
# mask hint covers all six strips.
property MASKHINTS_EXTBLOCK "[expr {$resistor_x - 26.11}] [expr {[strip_y 0] - 1.0}] [expr {$resistor_x + 26.11}] [expr {[strip_y 5] + 1.0}]"

# ---------------------------------------------------------------- capacitor
# C1 right of the p-tap ring. Its bottom plate (Metal5) drops to the ring on
# a tab, its top plate (TopMetal1) reaches back to the amp_out line.

set cap_x 65.0
set cap_y 13.5
place capacitor $cap_x $cap_y

# vss tab
rect metal5 49.2 5.0 51.6 6.0
foreach layer {via1 via2 via3 via4} {
    rect $layer 49.4 5.4 49.6 5.6
}
foreach layer {metal2 metal3 metal4} {
    rect $layer 49.35 5.25 49.65 5.75
}

# amp_out: vias stacked up to Metal5, TopVia1 beside them
rect via2   48.65 [expr {$amp_y - 0.1}]  48.85 [expr {$amp_y + 0.1}]
rect via3   48.65 [expr {$amp_y - 0.1}]  48.85 [expr {$amp_y + 0.1}]
rect via4   48.65 [expr {$amp_y - 0.1}]  48.85 [expr {$amp_y + 0.1}]
rect metal3 48.6  [expr {$amp_y - 0.25}] 48.9  [expr {$amp_y + 0.25}]
rect metal4 48.6  [expr {$amp_y - 0.25}] 48.9  [expr {$amp_y + 0.25}]
rect metal5 48.6  [expr {$amp_y - 0.31}] 50.22 [expr {$amp_y + 0.31}]
rect via5   49.6  [expr {$amp_y - 0.31}] 50.22 [expr {$amp_y + 0.31}]
rect metal6 48.4  [expr {$amp_y - 0.82}] 52.5  [expr {$amp_y + 0.82}]

# ---------------------------------------------------------------- wells and rings

ring hvntap hvntapc {*}$ntap
ring hvptap hvptapc {*}$ptap
lassign $ntap left bottom right top
rect nwell [expr {$left - 1.62}] [expr {$bottom - 1.62}] [expr {$right + 1.62}] [expr {$top + 1.62}]

# ---------------------------------------------------------------- ports

pin vdd     metal1 [expr {$left - 1}] 30.0 $left 31.0 1
pin vss     metal1 [expr {[lindex $ptap 0] - 1}] 8.0 [lindex $ptap 0] 9.0 2
pin vramp0  metal1 -2.95 31.0 -2.65 32.0 3
pin vbp     metal1 40.0 [expr {$device_y + 0.545}] 41.0 [expr {$device_y + 0.705}] 4
pin vbpc    metal1 41.71 [expr {$cascode_y + 1.045}] 42.67 [expr {$cascode_y + 1.205}] 5
pin fine_h  metal1 87.27 [expr {$switch_y - 0.9}] 87.73 [expr {$switch_y - 0.545}] 6
pin fine_hb metal1 89.77 [expr {$switch_y - 0.9}] 90.23 [expr {$switch_y - 0.545}] 7
pin vbpr    metal2 60.0 [expr {$vbpr_y - 0.15}] 61.0 [expr {$vbpr_y + 0.15}] 8
pin vbpcr   metal3 [expr {$vbpcr_x - 0.15}] 22.5 [expr {$vbpcr_x + 0.15}] 23.5 9

# ---------------------------------------------------------------- output

select top cell
cellname delete reference_devices
writeall force ramp_reference {*}$variants
gds write ramp_reference
quit -noprompt
