# ---------------------------------------------------------------- ramp_source.tcl
# Ramp source layout: common-centroid cascoded PMOS units
# ----------------------------------------------------------------

crashbackups stop
drc off
snap internal

# start from nothing, since a ramp_source.mag left here would be read back
file delete -force ramp_source.mag

# ---------------------------------------------------------------- devices
# Each device shape is generated once in a scratch cell and placed by its centre.

load ramp_devices -silent
set gate_bottom [dict create]
foreach {variant width length gate} {
    unit    0.3 7.8 0.195
    switch  1   0.5 0.545
    cascode_0.5 0.5 1 0.295
    cascode_1   1   1 0.545
    cascode_2   2   1 1.045
} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_hv_pmos $variant w $width l $length nf 1 m 1 \
        topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
    set device($variant) [instance list celldef $variant]
    dict set gate_bottom $variant $gate
}

load ramp_source -silent

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc place {variant x y} {
    global device
    box $x $y $x $y
    getcell $device($variant) child 0 0 parent $x $y
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]   [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# a lone pad needs more Metal1 around its via for the minimum area
proc pad_via {x y} {
    via1 $x $y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.255}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# wires are 0.2 um wide and run 0.15 um past their end points
proc wire {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.15}] [expr {$x1 + 0.1}] [expr {$y2 + 0.15}]
    } else {
        rect $layer [expr {$x1 - 0.15}] [expr {$y1 - 0.1}] [expr {$x2 + 0.15}] [expr {$y1 + 0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- unit array
# Six columns by nineteen rows of 0.3/7.8 units. Columns 0 and 5, rows 0 and 18
# and one spare slot are dummies. The real rows are mirrored about row 9:
# basehalf (32 units), trim0 (16) and trim1 (8) take whole row pairs, trim2 (4)
# takes row 9 and the short stacks share rows 8 and 10.

set pitch_x 8.9
set pitch_y 1.1
set pad_x   4.09
set pad_y   -0.095
set gate_y  0.275

set row_group {- basehalf trim0 basehalf trim1 basehalf trim0 basehalf centre trim2
               centre basehalf trim0 basehalf trim1 basehalf trim0 basehalf -}
set last_row  18
set spare     {2 10}

proc origin_x {column} { global pitch_x; expr {$column * $pitch_x} }
proc origin_y {row}    { global pitch_y; expr {$row * $pitch_y} }
proc pad {column row side} {
    global pad_x pad_y
    list [expr {[origin_x $column] + $side * $pad_x}] [expr {[origin_y $row] + $pad_y}]
}

# joins the right pad of one column to the left pad of the next
proc jumper {column row} {
    set y [origin_y $row]
    rect metal1 [expr {[origin_x $column] + 3.96}] [expr {$y - 0.175}] \
        [expr {[origin_x [expr {$column + 1}]] - 3.96}] [expr {$y - 0.015}]
}

# ties a dummy's gate, source and drain together
proc dummy_tie {column row} {
    set x [origin_x $column]
    set y [origin_y $row]
    rect metal1 [expr {$x - 4.22}] [expr {$y - 0.175}] [expr {$x - 3.8}] [expr {$y + 0.355}]
    rect metal1 [expr {$x + 3.8}]  [expr {$y - 0.175}] [expr {$x + 4.22}] [expr {$y + 0.355}]
}

for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        place unit [origin_x $column] [origin_y $row]
        set outer [expr {$row == 0 || $row == $last_row}]
        if {$outer || $column == 0 || $column == 5 || [list $column $row] eq $spare} {
            dummy_tie $column $row
        }
        if {$outer && $column < 5} {
            rect metal1 [expr {[origin_x $column] + 3.8}] [expr {[origin_y $row] - 0.175}] \
                [expr {[origin_x [expr {$column + 1}]] - 3.8}] [expr {[origin_y $row] + 0.355}]
        }
    }
}

# ---------------------------------------------------------------- gates
# Poly bridges join the gates of each real row, but stop at the spare. The two
# Metal2 lines of vbp sit on columns 1 and 3, so both sides of the spare are fed.

lassign $spare spare_column spare_row
for {set row 1} {$row < $last_row} {incr row} {
    set y [origin_y $row]
    for {set column 1} {$column < 4} {incr column} {
        if {$row == $spare_row && ($column == $spare_column || $column + 1 == $spare_column)} continue
        rect poly [expr {[origin_x $column] + 3.8}] [expr {$y + 0.165}] \
            [expr {[origin_x [expr {$column + 1}]] - 3.8}] [expr {$y + 0.425}]
    }
    foreach column {1 3} { via1 [origin_x $column] [expr {$y + $gate_y}] }
}
foreach column {1 3} {
    wire metal2 [origin_x $column] [expr {[origin_y 1] + $gate_y}] \
        [origin_x $column] [expr {[origin_y [expr {$last_row - 1}]] + $gate_y}]
}

# ---------------------------------------------------------------- chains
# Each long group is one series chain. It starts at vdd on the left end of its
# lowest row and turns at the row ends, so every link between rows is a Metal3
# track over a dummy column, reached by Metal2 stubs.

set links {}
foreach group {basehalf trim0 trim1 trim2} {
    set rows {}
    for {set row 1} {$row < $last_row} {incr row} {
        if {[lindex $row_group $row] eq $group} { lappend rows $row }
    }
    jumper 0 [lindex $rows 0]
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        foreach column {1 2 3} { jumper $column $row }
        set side [expr {$index % 2 == 0 ? 1 : -1}]
        if {$index + 1 < $count} {
            lappend links [list $side $row [lindex $rows [expr {$index + 1}]] $group]
        } else {
            lappend links [list $side $row top $group]
        }
    }
}

# ---------------------------------------------------------------- centre rows
# Row 8 holds base16a, trim3, trim3 and base8, row 10 base8, the spare, trim4
# and base16b. base16a and base16b, like the two base8 units, sit on opposite
# corners of the block, so the base keeps the array's centroid. trim3 sits one
# row below it and trim4 half a column beside it, as close as four columns allow.
# Sources inside a row take vdd from Metal2 lines off the bottom and top dummy rows.

set low  8
set high 10

jumper 1 $low
jumper 2 $low
jumper 4 $low
jumper 3 $high
lappend links [list -1 $low top base16a] [list -1 $high top base8] [list 1 $high top base16b]

set vdd_x [lindex [pad 2 $low -1] 0]
foreach row [list 0 $low $high] { via1 $vdd_x [lindex [pad 2 $row -1] 1] }
wire metal2 $vdd_x [lindex [pad 2 0 -1] 1] $vdd_x [lindex [pad 2 $high -1] 1]

set vdd_x [lindex [pad 4 $high -1] 0]
foreach row [list $high $last_row] { via1 $vdd_x [lindex [pad 4 $row -1] 1] }
wire metal2 $vdd_x [lindex [pad 4 $high -1] 1] $vdd_x [lindex [pad 4 $last_row -1] 1]

# base8 crosses the block on Metal3 between rows 8 and 9
lassign [pad 4 $low -1] x1 y1
lassign [pad 1 $high 1] x2 y2
set cross_y [expr {$y1 + $pitch_y / 2}]
foreach {x y} [list $x1 $y1 $x2 $y2] {
    pad_via $x $y
    wire metal2 $x $y $x $cross_y
    via2 $x $cross_y
}
wire metal3 $x1 $cross_y $x2 $cross_y

# trim3 and trim4 rise on Metal2 and take the two lowest channel lines
set channel_y [expr {[origin_y $last_row] + 1.5}]
set next_line 0
foreach {group column row side} [list trim3 3 $low 1 trim4 3 $high -1] {
    lassign [pad $column $row $side] x y
    set rise($group) $x
    set line($group) [expr {$channel_y + 0.5 * $next_line}]
    incr next_line
    pad_via $x $y
    wire metal2 $x $y $x $line($group)
    via2 $x $line($group)
}

# ---------------------------------------------------------------- tracks
# Tracks are shared by links whose rows do not overlap.

foreach side {-1 1} {
    set ends {}
    set requests {}
    foreach link $links {
        if {[lindex $link 0] == $side} { lappend requests $link }
    }
    set requests [lsort -integer -index 1 $requests]
    set exits {}
    foreach link $requests {
        lassign $link - low high group
        set top [expr {$high eq "top" ? 99 : $high}]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $low} { incr track }
        if {$track == [llength $ends]} { lappend ends $top } else { lset ends $track $top }
        if {$side < 0} {
            set x [expr {[origin_x 0] + 4.0 - 0.5 * $track}]
            set column 1
        } else {
            set x [expr {[origin_x 5] - 4.0 + 0.5 * $track}]
            set column 4
        }
        foreach row [list $low $high] {
            if {$row eq "top"} continue
            lassign [pad $column $row $side] pad_position y
            pad_via $pad_position $y
            wire metal2 $pad_position $y $x $y
            via2 $x $y
        }
        if {$high eq "top"} {
            lappend exits [list $x $low $group]
        } else {
            wire metal3 $x [lindex [pad $column $low $side] 1] $x [lindex [pad $column $high $side] 1]
        }
    }

    # inner tracks turn into the channel lowest, so no line crosses a track
    set inner_first [expr {$side < 0 ? "-decreasing" : "-increasing"}]
    foreach exit [lsort -real $inner_first -index 0 $exits] {
        lassign $exit x low group
        set line($group) [expr {$channel_y + 0.5 * $next_line}]
        set rise($group) $x
        incr next_line
        wire metal3 $x [lindex [pad 1 $low 1] 1] $x $line($group)
    }
}

# ---------------------------------------------------------------- cascodes and switches
# One slot for each group, in the order of its entry into the channel: the
# switch (trim groups only) and the cascode, joined on Metal1. vbpc and iout
# are Metal3 lines above.

set slot_y     [expr {$channel_y + 0.5 * $next_line + 0.6}]
set vbpc_y     [expr {$slot_y + 2.6}]
set iout_y     [expr {$slot_y + 3.3}]
set trim_top_y [expr {$slot_y + 3.9}]
set strip_x    {switch 0.44 cascode_0.5 0.69 cascode_1 0.69 cascode_2 0.69}

set x 2.0
set cascode_x {}
set iout_x {}
foreach {group cascode bit} {basehalf cascode_0.5 - base8 cascode_1 - base16a cascode_2 -
                             trim0 cascode_0.5 0 trim1 cascode_0.5 1 trim4 cascode_2 4
                             trim3 cascode_1 3 trim2 cascode_1 2 base16b cascode_2 -} {
    if {$bit ne "-"} {
        place switch $x $slot_y
        set drop [expr {$x - [dict get $strip_x switch]}]
        set gate [expr {$slot_y + [dict get $gate_bottom switch] + 0.105}]
        rect metal1 [expr {$x - 0.23}] [expr {$gate - 0.105}] [expr {$x + 0.23}] [expr {$gate + 0.195}]
        rect via1 [expr {$x - 0.1}] [expr {$gate - 0.1}] [expr {$x + 0.1}] [expr {$gate + 0.1}]
        wire metal2 $x $gate $x $trim_top_y
        pin trim_h$bit metal2 [expr {$x - 0.1}] [expr {$trim_top_y - 0.2}] \
            [expr {$x + 0.1}] [expr {$trim_top_y + 0.15}] [expr {4 + $bit}]
        set center [expr {$x + 2.0}]
        rect metal1 [expr {$x + 0.31}] [expr {$slot_y - 0.275}] \
            [expr {$center - 0.56}] [expr {$slot_y + 0.085}]
    } else {
        set center $x
        set drop [expr {$x - [dict get $strip_x $cascode]}]
    }
    place $cascode $center $slot_y

    # group top node from the channel
    set strip [expr {$slot_y + $pad_y}]
    rect via1 [expr {$drop - 0.1}] [expr {$strip - 0.1}] [expr {$drop + 0.1}] [expr {$strip + 0.1}]
    wire metal2 $drop $line($group) $drop $strip
    via2 $drop $line($group)
    wire metal3 $rise($group) $line($group) $drop $line($group)

    # cascode gate and drain
    set gate [expr {$slot_y + [dict get $gate_bottom $cascode] + 0.105}]
    rect metal1 [expr {$center - 0.145}] [expr {$gate - 0.105}] [expr {$center + 0.145}] [expr {$gate + 0.105}]
    rect via1 [expr {$center - 0.1}] [expr {$gate - 0.1}] [expr {$center + 0.1}] [expr {$gate + 0.1}]
    wire metal2 $center $gate $center $vbpc_y
    via2 $center $vbpc_y
    set drain [expr {$center + 0.69}]
    rect via1 [expr {$drain - 0.1}] [expr {$strip - 0.1}] [expr {$drain + 0.1}] [expr {$strip + 0.1}]
    wire metal2 $drain $strip $drain $iout_y
    via2 $drain $iout_y
    lappend cascode_x $center
    lappend iout_x $drain

    set x [expr {$center + 3.5}]
}
wire metal3 [lindex $cascode_x 0] $vbpc_y [lindex $cascode_x end] $vbpc_y
wire metal3 [lindex $iout_x 0] $iout_y [lindex $iout_x end] $iout_y

# ---------------------------------------------------------------- well, ties and rings
# One n-well holds every device. The n-tap ring is 1 um wide and its Metal1
# reaches the dummy columns. A p-tap ring outside the well ties the substrate.

set left   -5.2
set right  [expr {[origin_x 5] + 5.2}]
set bottom -1.2
set top    [expr {$slot_y + 4.6}]

rect nwell [expr {$left - 1.62}] [expr {$bottom - 1.62}] [expr {$right + 1.62}] [expr {$top + 1.62}]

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
ring hvntap hvntapc $left $bottom $right $top
ring hvptap hvptapc [expr {$left - 2.82}] [expr {$bottom - 2.82}] [expr {$right + 2.82}] [expr {$top + 2.82}]

set array_top [expr {[origin_y $last_row] + 0.355}]
rect metal1 $left $bottom -3.96 $array_top
rect metal1 [expr {[origin_x 5] + 3.96}] $bottom $right $array_top

# ---------------------------------------------------------------- ports

pin vdd   metal1 [expr {$left - 1}] 10 $left 11 1
pin vbp   metal2 [expr {[origin_x 1] - 0.1}] 10.0 [expr {[origin_x 1] + 0.1}] 10.5 2
pin vbpc  metal3 [lindex $cascode_x 0] [expr {$vbpc_y - 0.1}] [expr {[lindex $cascode_x 0] + 0.5}] [expr {$vbpc_y + 0.1}] 3
pin iout  metal3 [lindex $iout_x 0] [expr {$iout_y - 0.1}] [expr {[lindex $iout_x 0] + 0.5}] [expr {$iout_y + 0.1}] 9

# ---------------------------------------------------------------- output

select top cell
cellname delete ramp_devices
writeall force ramp_source {*}[lmap variant [array names device] {set device($variant)}]
gds write ramp_source
quit -noprompt
