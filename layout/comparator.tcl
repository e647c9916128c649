# ---------------------------------------------------------------- comparator.tcl
# Comparator layout with common-centroid pair and mirror
# ----------------------------------------------------------------

crashbackups stop
drc off
snap internal

# start from nothing, since a comparator.mag left here would be read back
file delete -force comparator.mag
load comparator -silent

# ---------------------------------------------------------------- drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wires are 0.2 um wide and run 0.15 um past their end points
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# from a Metal1 strip at y1 to a Metal3 line at y2
proc drop {x y1 y2} {
    via via1 $x $y1
    vwire metal2 $x $y1 $y2
    via via2 $x $y2
}

# Metal1 over a contact strip at x, from y1 to y2
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# ---------------------------------------------------------------- devices
# A row is one diffusion with a gate for each listed width, bottom edges
# aligned. A strip between gates of unequal width steps down 0.23 um from
# the wider gate (Act.c), so every gate sees its own width on both sides.
# Returns the strip centres.

set pitch_gap 0.38

proc row {polarity x y length widths} {
    if {$polarity eq "p"} {
        lassign {hvpdiff hvpmos hvpdiffc} diffusion gate contact
    } else {
        lassign {hvndiff hvnmos hvndiffc} diffusion gate contact
    }
    set pitch [expr {$length + $::pitch_gap}]
    set count [llength $widths]
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        set center [expr {$x + 0.15 + $i * $pitch}]
        set left_width  [lindex $widths [expr {max($i - 1, 0)}]]
        set right_width [lindex $widths [expr {min($i, $count - 1)}]]
        set outer_left  [expr {$i == 0 ? $center - 0.15 : $center - 0.19}]
        set outer_right [expr {$i == $count ? $center + 0.15 : $center + 0.19}]
        set step [expr {$left_width > $right_width ? 0.04 : ($left_width < $right_width ? -0.04 : 0)}]
        rect $diffusion $outer_left $y [expr {$center + $step}] [expr {$y + $left_width}]
        rect $diffusion [expr {$center + $step}] $y $outer_right [expr {$y + $right_width}]
        set top [expr {$y + min($left_width, $right_width) - 0.07}]
        rect $contact [expr {$center - 0.08}] [expr {$y + 0.07}] [expr {$center + 0.08}] $top
        strap $center [expr {$y + 0.07}] $top
        lappend strips $center
    }
    for {set i 0} {$i < $count} {incr i} {
        set left  [expr {$x + 0.34 + $i * $pitch}]
        set right [expr {$left + $length}]
        set top   [expr {$y + [lindex $widths $i]}]
        rect $gate $left $y $right $top
        rect poly $left [expr {$y - 0.18}] $right $y
        rect poly $left $top $right [expr {$top + 0.18}]
    }
    return $strips
}

proc gate_left {x length index} {
    expr {$x + 0.34 + $index * ($length + $::pitch_gap)}
}

# Poly contact beyond the diffusion edge, above (side 1) or below (side -1).
# The cut spans from..to, by default the gate less 0.07 um at each end.
# It is moved or shortened where a strip beside it must rise.
proc head {gate length edge side {from ""} {to ""}} {
    if {$from eq ""} { set from [expr {$gate + 0.07}] }
    if {$to eq ""}   { set to   [expr {$gate + $length - 0.07}] }
    rect poly     $gate $edge [expr {$gate + $length}] [expr {$edge + $side * 0.37}]
    rect poly     [expr {min($gate, $from - 0.07)}] [expr {$edge + $side * 0.07}] \
                  [expr {max($gate + $length, $to + 0.07)}] [expr {$edge + $side * 0.37}]
    rect polycont $from [expr {$edge + $side * 0.14}] $to [expr {$edge + $side * 0.30}]
    rect metal1   [expr {$from - 0.05}] [expr {$edge + $side * 0.14}] \
                  [expr {$to + 0.05}] [expr {$edge + $side * 0.35}]
}

# ---------------------------------------------------------------- floor plan
# Rows from the bottom: mirror (N1), vss bar, small NMOS (N2), wiring
# channel, then inside the n-well the small PMOS with the pair (P2) and the
# tail (P1). Metal2 runs along the rows and Metal3 between them.

set n1_y      0.0
set rail_y    2.9
set n2_y      4.5
set p2_top    20.8
set p1_y      21.9
set pair_x    19.0
set n_left   -1.0
set n_right   45.1
set n_bottom -1.2
set n_top     10.4
set p_left   -1.0
set p_right   36.34
set p_bottom  13.72
set p_top     34.9

# Each stage's drains sit under the PMOS that they meet, so the tracks stay
# short. stage2 and out are kept two tracks apart, because the output
# inverter's gain multiplies their coupling and the trip delay is most
# sensitive to it.
set track(cs)        7.35
set track(out)       7.85
set track(stage1)    8.35
set track(tail_sink) 8.85
set track(vtail)     9.35
set track(stage2)    9.85

set mirror_x  22.5
set cs_x      23.6
set stage1_x  25.5

# ---------------------------------------------------------------- mirror
# M3 (A, 4 x 2 um) and M4 (B, 4 x 1.875 um) as A A B B B B A A between
# two dummies, l = 4 um. Both gates are contacted below on the mirror
# bus, and the dummies are tied to vss above.

set width_a 2.0
set width_b 1.875
set mirror [row n 0 $n1_y 4 [list $width_a $width_a $width_a $width_b $width_b \
                                 $width_b $width_b $width_a $width_a $width_a]]
for {set i 1} {$i <= 8} {incr i} { head [gate_left 0 4 $i] 4 $n1_y -1 }
rect metal1 [expr {[gate_left 0 4 1] + 0.02}] [expr {$n1_y - 0.6}] \
    [expr {[gate_left 0 4 8] + 3.98}] [expr {$n1_y - 0.14}]
foreach i {2 8} { strap [lindex $mirror $i] [expr {$n1_y - 0.14}] [expr {$n1_y + 0.2}] }

foreach {i gate} {0 0 9 9} {
    head [gate_left 0 4 $gate] 4 [expr {$n1_y + $width_a}] 1
    rect metal1 [expr {[lindex $mirror $i] - 0.13}] [expr {$n1_y + $width_a + 0.14}] \
        [expr {[lindex $mirror [expr {$i + 1}]] + 0.13}] [expr {$n1_y + $width_a + 0.35}]
}
foreach i {0 1 3 5 7 9 10} { strap [lindex $mirror $i] [expr {$n1_y + 1.5}] $rail_y }

# stage1 across the B drains, mirror from the bus
set n1_stage1_y [expr {$n1_y + 1.5}]
hwire metal2 [lindex $mirror 4] [lindex $mirror 6] $n1_stage1_y
foreach i {4 6} { via via1 [lindex $mirror $i] $n1_stage1_y }
via via2 $stage1_x $n1_stage1_y
drop $mirror_x [expr {$n1_y - 0.4}] [expr {$n1_y + 0.4}]

# ---------------------------------------------------------------- small NMOS
# M15/M16, M9, M6, M5, M13 and M12, sources down to the vss bar, gates
# contacted above. Drains rise on Metal1 to their tracks.

set m15 [row n 0     $n2_y 4    {2 2}]
set m9  [row n 9.66  $n2_y 0.45 {0.5}]
set m6  [row n 11.39 $n2_y 4    {2}]
set m5  [row n 16.67 $n2_y 4    {0.5}]
set m13 [row n 21.95 $n2_y 0.45 {0.5}]
set m12 [row n 23.68 $n2_y 0.45 {1}]

foreach x [list [lindex $m15 1] [lindex $m9 1] [lindex $m6 1] \
               [lindex $m5 0] [lindex $m13 1] [lindex $m12 0]] {
    strap $x $rail_y [expr {$n2_y + 0.2}]
}

# tail_sink on M15 (diode) and M16, vtail from M16's drain
set pad_y [expr {$n2_y + 2.14}]
head [gate_left 0 4 0] 4 [expr {$n2_y + 2}] 1
head [gate_left 0 4 1] 4 [expr {$n2_y + 2}] 1 "" 8.35
rect metal1 [expr {[lindex $m15 0] - 0.13}] $pad_y 8.40 [expr {$pad_y + 0.21}]
strap [lindex $m15 0] [expr {$n2_y + 1.9}] [expr {$track(tail_sink) + 0.15}]
strap [lindex $m15 2] [expr {$n2_y + 1.9}] [expr {$track(vtail) + 0.15}]

# stage2 from M6's drain to M9's gate, out from M9's drain. Both cuts
# keep clear of the rising drains.
head [gate_left 9.66 0.45 0] 0.45 [expr {$n2_y + 0.5}] 1 10.20 10.36
head [gate_left 11.39 4 0] 4 [expr {$n2_y + 2}] 1 12.10
strap [lindex $m9 0] [expr {$n2_y + 0.4}] [expr {$track(out) + 0.15}]
strap [lindex $m6 0] [expr {$n2_y + 0.4}] [expr {$track(stage2) + 0.15}]
rect metal1 10.15 [expr {$n2_y + 0.64}] [expr {[lindex $m6 0] + 0.13}] [expr {$n2_y + 0.85}]

# stage1 to M6's gate, M5 as a diode and M13's drain
head [gate_left 16.67 4 0] 4 [expr {$n2_y + 0.5}] 1
rect metal1 15.60 $pad_y 17.36 [expr {$pad_y + 0.21}]
rect metal1 17.10 [expr {$n2_y + 0.64}] 17.36 [expr {$pad_y + 0.21}]
strap [lindex $m5 1] [expr {$n2_y + 0.4}] [expr {$track(stage1) + 0.15}]
rect metal1 20.90 [expr {$n2_y + 0.64}] [lindex $m5 1] [expr {$n2_y + 0.85}]
rect metal1 [expr {[lindex $m5 1] - 0.13}] [expr {$n2_y + 0.07}] \
    [expr {[lindex $m13 0] + 0.13}] [expr {$n2_y + 0.43}]

# clamp_h on M13 and M12, whose cut keeps clear of its rising drain
head [gate_left 21.95 0.45 0] 0.45 [expr {$n2_y + 0.5}] 1
head [gate_left 23.68 0.45 0] 0.45 [expr {$n2_y + 1}] 1 24.09 24.25
set clamp_y [expr {$n2_y + 1.14}]
rect metal1 22.31 [expr {$n2_y + 0.64}] 22.72 [expr {$clamp_y + 0.21}]
rect metal1 22.31 $clamp_y 24.30 [expr {$clamp_y + 0.21}]
strap [lindex $m12 1] [expr {$n2_y + 0.9}] [expr {$track(cs) + 0.15}]

# ---------------------------------------------------------------- input pair
# M1 (A, vramp) and M2 (B, vhold), 6/1 um fingers as A A B B B B A A
# between two dummies, all on one diffusion with common_source at both
# ends. The dummies are shorted to common_source. A gates are contacted
# above, B gates below.

set pair_y [expr {$p2_top - 6}]
set pair [row p $pair_x $pair_y 1 {6 6 6 6 6 6 6 6 6 6}]
foreach i {1 2 7 8} { head [gate_left $pair_x 1 $i] 1 $p2_top 1 }
foreach i {3 4 5 6} { head [gate_left $pair_x 1 $i] 1 $pair_y -1 }
set vramp_y [expr {$p2_top + 0.14}]
set vhold_y [expr {$pair_y - 0.35}]
rect metal1 [expr {[gate_left $pair_x 1 1] + 0.02}] $vramp_y \
    [expr {[gate_left $pair_x 1 8] + 0.98}] [expr {$vramp_y + 0.21}]
rect metal1 [expr {[gate_left $pair_x 1 3] + 0.02}] $vhold_y \
    [expr {[gate_left $pair_x 1 6] + 0.98}] [expr {$vhold_y + 0.21}]

foreach {outer gate} {0 0 10 9} {
    head [gate_left $pair_x 1 $gate] 1 $p2_top 1
    set x [lindex $pair $outer]
    set inner [expr {[gate_left $pair_x 1 $gate] + ($gate == 0 ? 0.98 : 0.02)}]
    strap $x [expr {$p2_top - 0.2}] [expr {$vramp_y + 0.21}]
    rect metal1 $x $vramp_y $inner [expr {$vramp_y + 0.21}]
}

set pair_cs_y     [expr {$pair_y + 5.2}]
set pair_mirror_y [expr {$pair_y + 3.0}]
set pair_stage1_y [expr {$pair_y + 0.8}]
hwire metal2 [lindex $pair 0] [lindex $pair 10] $pair_cs_y
foreach i {0 1 3 5 7 9 10} { via via1 [lindex $pair $i] $pair_cs_y }
hwire metal2 [lindex $pair 2] [lindex $pair 8] $pair_mirror_y
foreach i {2 8} { via via1 [lindex $pair $i] $pair_mirror_y }
hwire metal2 [lindex $pair 4] [lindex $pair 6] $pair_stage1_y
foreach i {4 6} { via via1 [lindex $pair $i] $pair_stage1_y }

# ---------------------------------------------------------------- small PMOS
# M17 as two 4 um fingers, M14, M7 and M8, tops level with the pair.
# Sources run down to the n-tap ring, gates are contacted above.

set m17 [row p 0    [expr {$p2_top - 4}]   4    {4 4}]
set m14 [row p 10.0 [expr {$p2_top - 1}]   2    {1}]
set m7  [row p 13.5 [expr {$p2_top - 1.5}] 2    {1.5}]
set m8  [row p 17.0 [expr {$p2_top - 1}]   0.45 {1}]
foreach x [list [lindex $m17 1] [lindex $m14 1] [lindex $m7 0] [lindex $m8 0]] {
    strap $x $p_bottom [expr {$p2_top - 0.9}]
}

# vtail from the M17 diode up to the tail's gate bus
head [gate_left 0 4 0] 4 $p2_top 1
head [gate_left 0 4 1] 4 $p2_top 1
rect metal1 [expr {[lindex $m17 0] - 0.13}] $vramp_y [expr {[lindex $m17 2] + 0.13}] [expr {$vramp_y + 0.21}]
foreach i {0 2} { strap [lindex $m17 $i] [expr {$p2_top - 0.2}] $vramp_y }
rect metal1 2.0 $vramp_y 4.0 [expr {$p1_y - 0.14}]

# vbp on M14 and M7, stage2 from M7's drain to M8's gate
head [gate_left 10.0 2 0] 2 $p2_top 1
head [gate_left 13.5 2 0] 2 $p2_top 1 "" 15.47
head [gate_left 17.0 0.45 0] 0.45 $p2_top 1
set vbp_y $vramp_y
rect metal1 [expr {[gate_left 10.0 2 0] + 0.02}] $vbp_y 15.52 [expr {$vbp_y + 0.21}]
strap [lindex $m7 1] [expr {$p2_top - 0.2}] [expr {$vbp_y + 0.21}]
rect metal1 [expr {[lindex $m7 1] - 0.13}] $vbp_y [expr {[gate_left 17.0 0.45 0] + 0.43}] [expr {$vbp_y + 0.21}]

# ---------------------------------------------------------------- tail
# M10, 8 x 12/4 um. Sources up to the n-tap ring, gates below on the
# vtail bus, drains on a Metal2 line near the bottom.

set m10 [row p 0 $p1_y 4 {12 12 12 12 12 12 12 12}]
for {set i 0} {$i < 8} {incr i} { head [gate_left 0 4 $i] 4 $p1_y -1 }
rect metal1 [expr {[gate_left 0 4 0] + 0.02}] [expr {$p1_y - 0.35}] \
    [expr {[gate_left 0 4 7] + 3.98}] [expr {$p1_y - 0.14}]
foreach i {0 2 4 6 8} { strap [lindex $m10 $i] [expr {$p1_y + 11}] $p_top }
set tail_cs_y [expr {$p1_y + 0.5}]
hwire metal2 [lindex $m10 1] [lindex $m10 7] $tail_cs_y
foreach i {1 3 5 7} { via via1 [lindex $m10 $i] $tail_cs_y }

# ---------------------------------------------------------------- channel
# One Metal2 track per net above the small NMOS. Metal1 rises to it from
# below and Metal3 comes down to it from the PMOS rows.

set rise(cs)        [lindex $m12 1]
set rise(out)       [lindex $m9 0]
set rise(stage1)    [lindex $m5 1]
set rise(tail_sink) [lindex $m15 0]
set rise(vtail)     [lindex $m15 2]
set rise(stage2)    [lindex $m6 0]
set fall(cs)        $cs_x
set fall(out)       [lindex $m8 1]
set fall(stage1)    $stage1_x
set fall(tail_sink) [lindex $m14 0]
set fall(vtail)     [lindex $m17 0]
set fall(stage2)    [lindex $m7 1]

foreach net [array names track] {
    hwire metal2 $rise($net) $fall($net) $track($net)
    via via1 $rise($net) $track($net)
    via via2 $fall($net) $track($net)
}

# small PMOS drains, down to their tracks
foreach {net strip landing} [list vtail 17.5 17.0  tail_sink 20.3 19.5  stage2 20.0 19.2  out 20.3 19.5] {
    drop $fall($net) $strip $landing
    vwire metal3 $fall($net) $track($net) $landing
}

# common_source from the tail through the pair to M12
via via2 $cs_x $tail_cs_y
via via2 $cs_x $pair_cs_y
vwire metal3 $cs_x $track(cs) $tail_cs_y

# stage1 from the pair to the channel and the mirror's B drains
via via2 $stage1_x $pair_stage1_y
vwire metal3 $stage1_x $n1_stage1_y $pair_stage1_y

# mirror from the pair's A drains to the mirror bus
via via2 $mirror_x $pair_mirror_y
vwire metal3 $mirror_x [expr {$n1_y + 0.4}] $pair_mirror_y

# ---------------------------------------------------------------- wells and rings
# The n-tap ring is 1 um wide inside an n-well on vdd. The p-tap ring
# around the NMOS has a bar between the two NMOS rows.

proc ring {tap contact x1 y1 x2 y2} {
    foreach {left bottom right top} [list [expr {$x1 - 1}] [expr {$y1 - 1}] $x1 [expr {$y2 + 1}] \
                            $x2 [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}] \
                            $x1 [expr {$y1 - 1}] $x2 $y1 \
                            $x1 $y2 $x2 [expr {$y2 + 1}]] {
        rect $tap $left $bottom $right $top
        rect metal1 $left $bottom $right $top
    }
    foreach {left bottom right top} [list [expr {$x1 - 0.68}] [expr {$y1 - 0.68}] [expr {$x1 - 0.32}] [expr {$y2 + 0.68}] \
                            [expr {$x2 + 0.32}] [expr {$y1 - 0.68}] [expr {$x2 + 0.68}] [expr {$y2 + 0.68}] \
                            [expr {$x1 - 0.68}] [expr {$y1 - 0.68}] [expr {$x2 + 0.68}] [expr {$y1 - 0.32}] \
                            [expr {$x1 - 0.68}] [expr {$y2 + 0.32}] [expr {$x2 + 0.68}] [expr {$y2 + 0.68}]] {
        rect $contact $left $bottom $right $top
    }
}

rect nwell [expr {$p_left - 1.62}] [expr {$p_bottom - 1.62}] [expr {$p_right + 1.62}] [expr {$p_top + 1.62}]
ring hvntap hvntapc $p_left $p_bottom $p_right $p_top
ring hvptap hvptapc $n_left $n_bottom $n_right $n_top
rect hvptap  $n_left $rail_y $n_right [expr {$rail_y + 1}]
rect metal1  $n_left $rail_y $n_right [expr {$rail_y + 1}]
rect hvptapc [expr {$n_left + 0.32}] [expr {$rail_y + 0.32}] [expr {$n_right - 0.32}] [expr {$rail_y + 0.68}]

# ---------------------------------------------------------------- ports

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# vbpc reaches no device, so its pin is a lone Metal2 piece
rect metal2 35.4 14.6 35.6 15.6

pin vdd     metal1 [expr {$p_left - 1}] 24.0 $p_left 25.0 1
pin vss     metal1 [expr {$n_left - 1}] 4.0 $n_left 5.0 2
pin vramp   metal1 [expr {$pair_x + 3.0}] $vramp_y [expr {$pair_x + 3.5}] [expr {$vramp_y + 0.21}] 3
pin vhold   metal1 [expr {$pair_x + 6.5}] $vhold_y [expr {$pair_x + 7.0}] [expr {$vhold_y + 0.21}] 4
pin vbp     metal1 11.0 $vbp_y 11.5 [expr {$vbp_y + 0.21}] 5
pin vbpc    metal2 35.4 14.6 35.6 15.6 6
pin clamp_h metal1 22.8 $clamp_y 23.8 [expr {$clamp_y + 0.21}] 7
pin out     metal2 12.0 [expr {$track(out) - 0.1}] 13.0 [expr {$track(out) + 0.1}] 8

# ---------------------------------------------------------------- output

select top cell
save comparator
gds write comparator
quit -noprompt
