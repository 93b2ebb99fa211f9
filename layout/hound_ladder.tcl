# hound_ladder layout, drawn flat in Magic: make layout (writes build/layout/hound_ladder.mag and .gds)

set outdir [expr {[info exists env(HOUND_LAYOUT_DIR)] ? $env(HOUND_LAYOUT_DIR) : "build/layout"}]
file mkdir $outdir
drc off
load hound_ladder -force
units microns
snap internal

# Geometry helpers

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# m3 columns, one a net and x, each with the span its tracks and taps need
set columns [dict create]

proc column_reach {net x y} {
    global columns
    set key "$net $x"
    if {[dict exists $columns $key]} {
        lassign [dict get $columns $key] low high
        dict set columns $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set columns $key [list $y $y]
    }
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw_columns {} {
    global columns
    dict for {key span} $columns {
        lassign $key net x
        lassign $span low high
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.3}] [expr {$x + 0.2}] [expr {$high + 0.3}]
    }
}

# A horizontal m2 track of one net, from its strips to its column, with a via2 at the column
proc track {net y xs column} {
    set low [expr {min([tcl::mathfunc::min {*}$xs], $column) - 0.3}]
    set high [expr {max([tcl::mathfunc::max {*}$xs], $column) + 0.3}]
    rect m2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
    via2_at $column $y
    column_reach $net $column $y
}

# A vertical m1 strip from y1 up to a track at y2, with its via1
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y2 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
}

# Source/drain end width: wide enough that the gate strip clears the contact strips on short devices
proc end_width {length} {
    return [grid [expr {max(0.36, 0.80 - $length)}]]
}

# One single-finger MOS with its diffusion bottom at y; returns {drain_x gate_x source_x}
proc mos {x y kind width length} {
    set end [end_width $length]
    set x2 [expr {$x + 2 * $end + $length}]
    set gate_left [expr {$x + $end}]
    set gate_right [expr {$gate_left + $length}]
    set gate_x [expr {($gate_left + $gate_right) / 2.0}]
    set top [expr {$y + $width}]
    if {$kind eq "p"} {
        set diff pdiff
        set contact pdc
    } else {
        set diff ndiff
        set contact ndc
    }
    rect $diff $x $y $x2 $top
    rect poly $gate_left [expr {$y - 0.13}] $gate_right [expr {$top + 0.6}]
    if {$length < 0.33} {
        rect poly [expr {$gate_x - 0.165}] [expr {$top + 0.27}] [expr {$gate_x + 0.165}] [expr {$top + 0.6}]
    }
    if {$kind eq "nlvt"} {
        rect nfetlvt $gate_left $y $gate_right $top
    }

    # gate contact above the diffusion
    rect pc [expr {$gate_x - 0.085}] [expr {$top + 0.35}] [expr {$gate_x + 0.085}] [expr {$top + 0.52}]
    rect li [expr {$gate_x - 0.085}] [expr {$top + 0.27}] [expr {$gate_x + 0.085}] [expr {$top + 0.6}]
    rect mcon [expr {$gate_x - 0.085}] [expr {$top + 0.35}] [expr {$gate_x + 0.085}] [expr {$top + 0.52}]

    # source and drain contacts
    set drain_x [expr {$x + $end / 2.0}]
    set source_x [expr {$x2 - $end / 2.0}]
    foreach strip [list $drain_x $source_x] {
        rect $contact [expr {$strip - 0.085}] [expr {$y + 0.06}] [expr {$strip + 0.085}] [expr {$top - 0.06}]
        rect li [expr {$strip - 0.085}] [expr {$y - 0.02}] [expr {$strip + 0.085}] [expr {$top + 0.02}]
        rect mcon [expr {$strip - 0.085}] [expr {$y + 0.06}] [expr {$strip + 0.085}] [expr {$top - 0.06}]
    }
    return [list $drain_x $gate_x $source_x [expr {$x2 - $x}]]
}

# A row of devices {drain gate source width length kind ?mirrored?} with their tap below and a group
# of m2 tracks above, one a net, the nets in first the lowest; each track runs to its net's m3 column.
# Returns the row's top and right end.
proc row {x y devices tapnet columns_of {first {}}} {
    set width_max 0
    foreach device $devices {
        set width_max [expr {max($width_max, [lindex $device 3])}]
    }
    set nets $first
    if {$tapnet ni $nets} {
        lappend nets $tapnet
    }
    foreach device $devices {
        foreach net [lrange $device 0 2] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set track_y [dict create]
    set index 0
    foreach net $nets {
        dict set track_y $net [expr {$y + $width_max + 1.2 + 0.6 * $index}]
        incr index
    }
    set top [expr {$y + $width_max + 1.2 + 0.6 * ($index - 1)}]

    # devices, each strip up to its own net's track
    set strips [dict create]
    set cursor $x
    set previous ""
    foreach device $devices {
        lassign $device drain gate source width length kind mirrored
        if {$kind eq "nlvt" || $previous eq "nlvt"} {
            set cursor [expr {$cursor + 0.9}]
        }
        lassign [mos $cursor $y $kind $width $length] drain_x gate_x source_x span
        if {$mirrored eq "m"} {
            lassign [list $source_x $drain_x] drain_x source_x
        }
        foreach net [list $drain $source] strip [list $drain_x $source_x] {
            riser $strip $y [dict get $track_y $net]
            dict lappend strips $net $strip
        }
        riser $gate_x [expr {$y + $width + 0.29}] [dict get $track_y $gate]
        dict lappend strips $gate $gate_x
        set cursor [expr {$cursor + $span + 0.3}]
        set previous $kind
    }
    set x_end [expr {$cursor - 0.3}]

    # tap strip under the row, tied through a riser at its left end
    set is_p [expr {[lindex $devices 0 5] eq "p"}]
    set tap [expr {$is_p ? "nsd" : "psd"}]
    set tap_contact [expr {$is_p ? "nsc" : "psc"}]
    rect $tap [expr {$x - 0.9}] [expr {$y - 0.81}] [expr {$x_end + 0.2}] [expr {$y - 0.4}]
    rect $tap_contact [expr {$x - 0.84}] [expr {$y - 0.69}] [expr {$x_end + 0.14}] [expr {$y - 0.52}]
    rect li [expr {$x - 0.84}] [expr {$y - 0.77}] [expr {$x_end + 0.14}] [expr {$y - 0.44}]
    rect mcon [expr {$x - 0.84}] [expr {$y - 0.69}] [expr {$x_end + 0.14}] [expr {$y - 0.52}]
    rect m1 [expr {$x - 0.87}] [expr {$y - 0.75}] [expr {$x_end + 0.17}] [expr {$y - 0.46}]
    riser [expr {$x - 0.6}] [expr {$y - 0.75}] [dict get $track_y $tapnet]
    dict lappend strips $tapnet [expr {$x - 0.6}]

    foreach net $nets {
        track $net [dict get $track_y $net] [dict get $strips $net] [dict get $columns_of $net]
    }
    return [list $top $x_end]
}

# Row pitch: the next row's tap clears the last track's strip ends
proc next_row {top} {
    return [expr {$top + 0.16 + 0.6 + 0.81}]
}

# MIM capacitors: three identical 31 um squares at one pitch. The top plate is contacted along its
# right edge only: Magic takes m4 over m3 as wiring even where the top plate lies between them, so
# a full m4 plate would add about 90 fF across each cap that is not there.

set mim_side 31.0
set pitch 42.0
set mim_bottom 0.0
set mim_top [expr {$mim_bottom + $mim_side}]
set plate_margin 0.3
set mim_x [list 1.0 [expr {1.0 + $pitch}] [expr {1.0 + 2 * $pitch}]]

proc mim {x y side margin} {
    rect m3 [expr {$x - $margin}] [expr {$y - $margin}] [expr {$x + $side + $margin}] [expr {$y + $side + $margin}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcc [expr {$x + $side - 0.9}] [expr {$y + 0.3}] [expr {$x + $side - 0.3}] [expr {$y + $side - 0.3}]
    rect m4 [expr {$x + $side - 1.0}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
}

foreach x $mim_x {
    mim $x $mim_bottom $mim_side $plate_margin
}

# Ladder pairs: ABBA with a dummy at each end, each pair in its own p-well in one deep n-well.
# A pair is centred on the gap to the right of its own cap, where its node's column drops to the caps.

# pair side: two fingers, 8.33/4 at the reference unit's current density
set pair_finger_w 4.165
set pair_width [expr {6 * 4.72 + 5 * 0.3}]
set pair_x0 {}
foreach x $mim_x {
    set gap_centre [expr {$x + $mim_side + ($pitch - $mim_side) / 2.0}]
    lappend pair_x0 [grid [expr {$gap_centre - $pair_width / 2.0}]]
}

set node_of {n1 n2 node3}
set pair_y [expr {$mim_top + 4.0}]
set pair_tops {}
set pair_right {}
foreach x0 $pair_x0 index {1 2 3} {
    set node [lindex $node_of [expr {$index - 1}]]
    set tail tail$index
    set da da$index
    set row_end [expr {$x0 + $pair_width}]
    set column_x [dict create]
    foreach net [list $da $tail vref vdd] offset {1.0 1.8 2.6 3.4} {
        dict set column_x $net [expr {$row_end + $offset}]
    }
    dict set column_x $node [expr {$x0 + $pair_width / 2.0}]
    lappend pair_right [dict get $column_x $node]

    # mirrored about the centre, so the node's drains meet there and the sources pair up
    set a1 [list $da vref $tail $pair_finger_w 4 n]
    set b1 [list $node $node $tail $pair_finger_w 4 n m]
    set b2 [list $node $node $tail $pair_finger_w 4 n]
    set a2 [list $da vref $tail $pair_finger_w 4 n m]
    set dummy [list $tail $tail $tail $pair_finger_w 4 n]
    lassign [row $x0 $pair_y [list $dummy $a1 $b1 $b2 $a2 $dummy] $tail $column_x [list $node $da vref]] top

    # PMOS load quad, la1 lb1 lb2 la2 with dummies on vdd
    set load_y [next_row $top]
    set la1 [list $da $da vdd 2 4 p]
    set lb1 [list $node $da vdd 2 4 p m]
    set lb2 [list $node $da vdd 2 4 p]
    set la2 [list $da $da vdd 2 4 p m]
    set load_dummy [list vdd vdd vdd 2 4 p]
    lassign [row $x0 $load_y [list $load_dummy $la1 $lb1 $lb2 $la2 $load_dummy] vdd $column_x [list $node $da]] top
    lappend pair_tops $top
}
set pairs_top [tcl::mathfunc::max {*}$pair_tops]

set well_left [expr {[lindex $pair_x0 0] - 1.2 - 1.6}]
set well_right [expr {[lindex $pair_x0 2] + $pair_width + 0.5 + 1.6}]
set well_bottom [expr {$pair_y - 1.1 - 1.6}]
set well_top [expr {$pairs_top + 0.6}]
# deep n-well with its n-well ring; the p-wells are holes in the n-well
rect dnwell $well_left $well_bottom $well_right $well_top
rect nwell [expr {$well_left - 0.4}] [expr {$well_bottom - 0.4}] [expr {$well_right + 0.4}] [expr {$well_top + 0.4}]
foreach x0 $pair_x0 {
    set row_end [expr {$x0 + $pair_width}]
    rect pwell [expr {$x0 - 1.2}] [expr {$pair_y - 1.1}] [expr {$row_end + 0.5}] [expr {$pair_y + $pair_finger_w + 0.6}]
}

# Ladder nodes down to the caps: each node's column meets its own cap's top-plate strap (m4, to the
# left) and the next cap's bottom plate (m3, to the right), near the top of the caps to keep it short.
# The bottom plate of C1 is drive. The columns of n1 and n2 go on down their gaps to pins at the bottom
# edge, for a tap there.
set strap_y [expr {$mim_top - 1.5}]
set tab_y [expr {$mim_top - 3.5}]
set pin_y [expr {$mim_bottom - $plate_margin - 1.0}]
foreach x $mim_x index {1 2 3} {
    set node [lindex $node_of [expr {$index - 1}]]
    set column [lindex $pair_right [expr {$index - 1}]]
    column_reach $node $column $tab_y
    if {$index < 3} {
        column_reach $node $column $pin_y
    }
    rect via3 [expr {$column - 0.16}] [expr {$strap_y - 0.16}] [expr {$column + 0.16}] [expr {$strap_y + 0.16}]
    rect m4 [expr {$x + $mim_side - 0.6}] [expr {$strap_y - 0.3}] [expr {$column + 0.2}] [expr {$strap_y + 0.3}]
    if {$index < 3} {
        set next_plate [expr {[lindex $mim_x $index] - $plate_margin}]
        rect m3 [expr {$column - 0.2}] [expr {$tab_y - 0.3}] [expr {$next_plate + 0.1}] [expr {$tab_y + 0.3}]
    }
}
set drive_x [expr {[lindex $mim_x 0] - $plate_margin}]
rect m3 [expr {$drive_x - 3.0}] [expr {$tab_y - 0.3}] $drive_x [expr {$tab_y + 0.3}]

# Bias chain: one array of identical units, trim groups interleaved about a common centroid

set unit_w 2
set unit_l 8
set unit_gate vbn
set unit_source vss
# unit drains: diode and each tail's fixed units and trim groups
set unit_groups {
    dio 24
    P1low 32 P1g0 1 P1g1 2 P1g2 4 P1g3 8
    P2low 32 P2g0 1 P2g1 2 P2g2 4 P2g3 8
    P3low 32 P3g0 1 P3g1 2 P3g2 4 P3g3 8
}
set array_columns 14

# cascodes in 10 um fingers (30 um in the diode, 50 um in each tail) and the trim switches
proc fingers {device count} {
    return [lrepeat $count $device]
}
set chain_rows [list \
    [fingers {vbn vbn dio 10 1 nlvt} 3] \
    [fingers {tail1 vbn P1low 10 1 nlvt} 5] \
    [fingers {tail2 vbn P2low 10 1 nlvt} 5] \
    [fingers {tail3 vbn P3low 10 1 nlvt} 5]]
set switches {}
foreach tail {P1 P2 P3} {
    foreach bit {0 1 2 3} {
        lappend switches [list ${tail}low trim$bit ${tail}g$bit 0.42 0.15 n]
    }
}
lappend chain_rows $switches

# Common centroid: positions are taken in point-symmetric pairs, nearest the centre first. The groups
# of odd count take one unit each from the pairs nearest the centre; every other pair goes to the group
# furthest behind its share, so the groups interleave.
proc centroid {groups rows cols} {
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($cols - 1) / 2.0}]
    set places {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirror [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            set here [expr {$r * $cols + $c}]
            if {$here < $mirror} {
                set distance [expr {(($r - $centre_r) * 1.6) ** 2 + ($c - $centre_c) ** 2}]
                lappend places [list $distance $here $mirror]
            }
        }
    }
    set places [lsort -real -index 0 $places]
    set cells [lrepeat [expr {$rows * $cols}] ""]

    set singles {}
    foreach {net count} $groups {
        if {$count % 2 == 1} {
            lappend singles $net
        }
    }
    set reserved [expr {([llength $singles] + 1) / 2}]
    set index 0
    foreach place [lrange $places 0 [expr {$reserved - 1}]] {
        foreach here [lrange $place 1 2] {
            if {$index < [llength $singles]} {
                lset cells $here [lindex $singles $index]
                incr index
            }
        }
    }

    set pairs_left [dict create]
    set pairs_all [dict create]
    foreach {net count} $groups {
        dict set pairs_left $net [expr {$count / 2}]
        dict set pairs_all $net [expr {max(1, $count / 2)}]
    }
    foreach place [lrange $places $reserved end] {
        lassign $place distance here mirror
        set best ""
        set best_share -1.0
        foreach {net count} $groups {
            set left [dict get $pairs_left $net]
            if {$left == 0} continue
            set share [expr {double($left) / [dict get $pairs_all $net]}]
            if {$share > $best_share} {
                set best $net
                set best_share $share
            }
        }
        if {$best eq ""} {
            break
        }
        lset cells $here $best
        lset cells $mirror $best
        dict incr pairs_left $best -1
    }
    dict for {net left} $pairs_left {
        if {$left > 0} {
            error "centroid: $rows x $cols places are too few for the unit groups"
        }
    }
    return $cells
}

set unit_count 0
foreach {net count} $unit_groups {
    incr unit_count $count
}
set array_rows [expr {($unit_count + $array_columns - 1) / $array_columns}]
set cells [centroid $unit_groups $array_rows $array_columns]

# one m3 column for every chain net, left of the chain
set chain_nets {vss vbn vdd}
foreach {net count} $unit_groups {
    lappend chain_nets $net
}
foreach devices $chain_rows {
    foreach device $devices {
        foreach net [lrange $device 0 2] {
            if {$net ni $chain_nets} {
                lappend chain_nets $net
            }
        }
    }
}
set chain_x0 2.0
set chain_column [dict create]
set offset 0
foreach net $chain_nets {
    dict set chain_column $net [expr {$chain_x0 - 3.0 - 0.8 * $offset}]
    incr offset
}

# Wiring channel between the pairs and the chain: tails, vref and vdd across

set channel_y [expr {$well_top + 0.4 + 2.0}]
set channel_nets {tail1 tail2 tail3 vref vdd}
set channel_track [dict create]
set index 0
foreach net $channel_nets {
    dict set channel_track $net [expr {$channel_y + 0.6 * $index}]
    incr index
}
set channel_top [expr {$channel_y + 0.6 * ($index - 1)}]

# chain rows start clear of the deep n-well's spacing
set chain_y [expr {max([next_row $channel_top], $well_top + 0.4 + 5.0)}]
set dummy_unit [list vss vss vss $unit_w $unit_l n]
set y $chain_y
set dummy_row [lrepeat [expr {$array_columns + 2}] $dummy_unit]
lassign [row $chain_x0 $y $dummy_row vss $chain_column] top
set y [next_row $top]
for {set r 0} {$r < $array_rows} {incr r} {
    set devices [list $dummy_unit]
    for {set c 0} {$c < $array_columns} {incr c} {
        set net [lindex $cells [expr {$r * $array_columns + $c}]]
        if {$net eq ""} {
            lappend devices $dummy_unit
        } else {
            lappend devices [list $net $unit_gate $unit_source $unit_w $unit_l n]
        }
    }
    lappend devices $dummy_unit
    lassign [row $chain_x0 $y $devices vss $chain_column] top
    set y [next_row $top]
}
lassign [row $chain_x0 $y $dummy_row vss $chain_column] top
set y [next_row $top]
foreach devices $chain_rows {
    lassign [row $chain_x0 $y $devices vss $chain_column] top
    set y [next_row $top]
}

# channel tracks: pair columns reach up, chain columns reach down
dict for {net y} $channel_track {
    set xs {}
    dict for {key span} $columns {
        lassign $key column_net x
        if {$column_net eq $net} {
            lappend xs $x
        }
    }
    if {$net ni $chain_nets} {
        dict set chain_column $net [expr {$chain_x0 - 3.0 - 0.8 * [llength $chain_nets]}]
        lappend chain_nets $net
    }
    lappend xs [dict get $chain_column $net]
    foreach x $xs {
        via2_at $x $y
        column_reach $net $x $y
    }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect m2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
}

# ports with no device in the chain still get their column
foreach net {trim0 trim1 trim2 trim3 vbn vss vdd} {
    column_reach $net [dict get $chain_column $net] $chain_y
}

draw_columns

# Port labels, on metal

proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

set port_order {vdd vss drive n1 n2 node3 vref vbn trim0 trim1 trim2 trim3}
set index 1
foreach name $port_order {
    switch $name {
        drive {port_label drive m3 [expr {$drive_x - 1.5}] $tab_y $index}
        n1 {port_label n1 m3 [lindex $pair_right 0] $pin_y $index}
        n2 {port_label n2 m3 [lindex $pair_right 1] $pin_y $index}
        node3 {port_label node3 m3 [lindex $pair_right 2] [expr {$mim_top + 1.5}] $index}
        default {
            set x [dict get $chain_column $name]
            port_label $name m3 $x [lindex [dict get $columns "$name $x"] 0] $index
        }
    }
    incr index
}

select top cell
cd $outdir
save hound_ladder
gds write hound_ladder
quit -noprompt
