# Reference generator layout

namespace eval ::crest::refgen {
    # Main-N unit count. It must equal the count that cells/refgen.py writes into
    # cells/refgen.spice, or LVS fails.
    variable main_n 178

    # unit grid of 24 columns by 20 rows, the outer ring dummies
    variable pitch_x 5.0
    variable pitch_y 3.54
    variable columns 24
    variable rows 20
    variable array_x 7.5
    variable array_y 31.6

    # Main-P and main-N alternate by column, mirrored about the middle, so that each
    # top-plate strip runs over its own column's bottom plate rather than over the
    # substrate. The main-N columns hold 180 sites.
    variable p_columns {2 4 6 8 10 11 12 13 15 17 19 21}
    variable n_sites 180

    # trim block, top row first (d is a dummy, tied to plate1 by its neighbours)
    variable block {
        {4 3 3 4}
        {4 3 3 4}
        {4 2 2 4}
        {4 1 0 4}
        {4 d 1 4}
        {4 2 2 4}
        {4 3 3 4}
        {4 3 3 4}
    }
    variable block_column 10
    variable block_row 6

    # plate lines: net, column, offset in the site, rows tapped
    variable block_taps {
        plate_p 10 3.1 {14 0}  plate_p 13 3.1 {14 0}
        plate4 10 2.5 6  plate4 13 2.5 6
        plate3 11 2.5 {12 7}  plate2 11 3.1 {11 8}
        plate1 12 2.5 9  plate0 12 3.1 10
    }

    # supply straps along the left edge
    variable straps {vss 0 vdd 1.5 vrefn 3.0 vrefp 4.5}
    variable strap_width 1.2

    # driver rails, bottom edges
    variable rail_logic_n 0.5
    variable rail_logic_p 4.1
    variable rail_vrefn 7.7
    variable rail_body 13.9
    variable rail_vrefp 14.7
    variable bus_y 3.4

    # channel tracks under the array, bottom first
    variable tracks {plate0 plate1 plate2 plate3 plate4 vrefn plate_p}
    variable track_y 23.5

    # driver slices, left to right, with their widths (pfet, nfet) as in cells/refgen.py
    variable slice_x 7.0
    variable slice_width 6.2
    variable slices {main {6 4} 4 {1 0.5} 3 {0.6 0.42} 2 {0.42 0.42} 1 {0.42 0.42} 0 {0.42 0.42}}

    # output spine, its via stack and the right edge
    variable spine_x 127.3
    variable foot_y 16.3
    variable right 128.5
}

# Paint one rectangle, in microns
proc ::crest::refgen::rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Paint a rectangle from its centre and half sizes
proc ::crest::refgen::patch {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Drop a via1 with pads along y
proc ::crest::refgen::via1 {x y} {
    patch m1 $x $y 0.13 0.16
    patch m2 $x $y 0.13 0.16
    patch via1 $x $y 0.13 0.13
}

# Drop a via1 with pads along x, for a gate contact
proc ::crest::refgen::gate_via {x y} {
    patch m1 $x $y 0.16 0.13
    patch m2 $x $y 0.16 0.13
    patch via1 $x $y 0.13 0.13
}

# Drop a via2
proc ::crest::refgen::via2 {x y} {
    patch m2 $x $y 0.15 0.2
    patch m3 $x $y 0.25 0.25
    patch via2 $x $y 0.15 0.15
}

# Drop a via3
proc ::crest::refgen::via3 {x y} {
    patch m3 $x $y 0.25 0.25
    patch m4 $x $y 0.25 0.25
    patch via3 $x $y 0.16 0.16
}

# Place a transistor in its guard ring, standing on a rail (ring contacts at the
# bottom) or hanging from one (contacts at the top), and return the heights of its
# drain and gate contacts. With the gate contact on top only, the kit's generator
# centres the ring, so the diffusion sits below the centre.
proc ::crest::refgen::device {name type w x rail side} {
    set n [string match nfet* $type]
    set half [expr {$w / 2.0 + ($n ? 0.745 : 0.77)}]
    set y [expr {$side eq "on" ? $rail + 0.4 + $half : $rail + 0.1 - $half}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf 1 guard 1 topc 1 botc 0 \
        viagb [expr {$side eq "on" ? 100 : 0}] viagt [expr {$side eq "on" ? 0 : 100}]
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
    return [list [expr {$y - ($n ? 0.155 : 0.18)}] [expr {$y + $w / 2.0 + ($n ? 0.12 : 0.14)}]]
}

# Run a source strip of the device at x down to the rail below it
proc ::crest::refgen::source_strip {x y rail} {
    rect m1 [expr {$x - 0.335}] [expr {$rail + 0.2}] [expr {$x - 0.105}] $y
}

# Take a gate at x y up to the ref_set bus on metal3
proc ::crest::refgen::to_bus {x y} {
    variable bus_y
    patch m1 $x $y 0.16 0.13
    patch m2 $x $y 0.14 0.19
    patch via1 $x $y 0.13 0.13
    patch via2 $x $y 0.14 0.14
    rect m3 [expr {$x - 0.25}] [expr {min($y, $bus_y) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y + 0.25, $bus_y + 0.5)}]
}

# Place one capacitor unit with its lower-left corner at x y. The generator draws the
# first unit, and the others are instances of the same cell, which is much faster.
proc ::crest::refgen::unit {name x y} {
    variable unit_cell
    if {$unit_cell eq ""} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 2 l 2
        set unit_cell [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $unit_cell child ll parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# Return the lower-left corner of a site
proc ::crest::refgen::site {row column} {
    variable array_x
    variable array_y
    variable pitch_x
    variable pitch_y
    list [expr {$array_x + $column * $pitch_x}] [expr {$array_y + $row * $pitch_y}]
}

# Give every site its net (plate_p, vrefn, plate0 to plate4) and whether it is active
proc ::crest::refgen::plan {} {
    variable main_n
    variable columns
    variable rows
    variable p_columns
    variable n_sites
    variable block
    variable block_column
    variable block_row
    set plan [dict create]
    set last_column [expr {$columns - 1}]
    set last_row [expr {$rows - 1}]

    # Fill the main columns and the ring
    for {set column 0} {$column < $columns} {incr column} {
        set net [expr {$column in $p_columns ? "plate_p" : "vrefn"}]
        for {set row 0} {$row < $rows} {incr row} {
            set ring [expr {$row == 0 || $row == $last_row || $column == 0 || $column == $last_column}]
            dict set plan $row,$column [list $net [expr {!$ring}]]
        }
    }

    # Lay in the trim block
    set row [expr {$block_row + [llength $block]}]
    foreach line $block {
        incr row -1
        set column $block_column
        foreach bit $line {
            if {$bit eq "d"} {
                dict set plan $row,$column {plate1 0}
            } else {
                dict set plan $row,$column [list plate$bit 1]
            }
            incr column
        }
    }

    # Leave spare main-N sites as dummies, in pairs about the centre
    set order {10 9 11 8 12 7 13 6}
    for {set index 0} {$index < $n_sites - $main_n} {incr index} {
        set row [lindex $order [expr {$index / 2}]]
        if {$index % 2 == 0} {
            dict set plan $row,14 {vrefn 0}
        } else {
            dict set plan [expr {$last_row - $row}],9 {vrefn 0}
        }
    }
    return $plan
}

# Return the net of a site, or nothing outside the array
proc ::crest::refgen::net {plan row column} {
    if {[dict exists $plan $row,$column]} {
        return [lindex [dict get $plan $row,$column] 0]
    }
    return ""
}

# Tell whether a site holds an active unit
proc ::crest::refgen::active {plan row column} {
    expr {[dict exists $plan $row,$column] && [lindex [dict get $plan $row,$column] 1]}
}

# Draw the units, their bottom-plate metal and the top-plate strips
proc ::crest::refgen::capacitors {plan} {
    variable columns
    variable rows
    variable pitch_x
    variable pitch_y
    variable spine_x
    set count [dict create]
    dict for {key value} $plan {
        lassign [split $key ,] row column
        lassign $value net active
        lassign [site $row $column] x y

        # Name the unit after its group
        if {$active} {
            set group [string map {plate_p XCP vrefn XCN plate XCT} $net]
            dict incr count $group
            set name ${group}_[expr {[dict get $count $group] - 1}]
        } else {
            set name XD_${row}_$column
        }
        unit $name $x $y

        # Tie a dummy's top plate to its bottom-plate contact
        if {!$active} {
            rect m4 [expr {$x + 1.9}] [expr {$y + 0.9}] [expr {$x + 3.5}] [expr {$y + 1.5}]
        }

        # Close the gaps to neighbours on the same net
        set right [expr {[net $plan $row [expr {$column + 1}]] eq $net}]
        set up [expr {[net $plan [expr {$row + 1}] $column] eq $net}]
        set corner [expr {[net $plan [expr {$row + 1}] [expr {$column + 1}]] eq $net}]
        if {$right} {
            rect m3 [expr {$x + 3.8}] $y [expr {$x + $pitch_x + 0.1}] [expr {$y + 2.4}]
        }
        if {$up} {
            rect m3 $x [expr {$y + 2.3}] [expr {$x + 3.86}] [expr {$y + $pitch_y + 0.1}]
        }
        if {$right && $up && $corner} {
            rect m3 [expr {$x + 3.8}] [expr {$y + 2.3}] [expr {$x + $pitch_x + 0.1}] [expr {$y + $pitch_y + 0.1}]
        }
    }

    # Run a top-plate strip over each run of active units in a column
    for {set column 1} {$column < $columns - 1} {incr column} {
        set first 0
        for {set row 1} {$row < $rows} {incr row} {
            set on [active $plan $row $column]
            if {$on && !$first} {
                set first $row
            } elseif {!$on && $first} {
                strip $plan $column $first [expr {$row - 1}]
                set first 0
            }
        }
    }

    # Join the strips in the lowest gap and take them to the spine
    lassign [site 0 1] x y
    rect m4 [expr {$x + 1.0}] [expr {$y + 2.82}] [expr {$spine_x + 0.2}] [expr {$y + 3.12}]
}

# Draw one top-plate strip over rows first to last of a column. The lowest strip runs
# down to the bus. A strip above a dummy steps across the gap below it to a neighbour
# whose strip passes that gap, so the output never runs over a dummy.
proc ::crest::refgen::strip {plan column first last} {
    lassign [site $first $column] x y0
    lassign [site $last $column] x y1
    set bottom [expr {$y0 + 0.5}]
    if {$first == 1} {
        set bottom [expr {$y0 - 0.8}]
    } else {
        foreach side {-1 1} {
            set other [expr {$column + $side}]
            if {[active $plan [expr {$first - 1}] $other] && [active $plan $first $other]} {
                lassign [site $first $other] x_other
                set bottom [expr {$y0 - 0.8}]
                rect m4 [expr {min($x, $x_other) + 1.0}] [expr {$y0 - 0.72}] \
                    [expr {max($x, $x_other) + 1.4}] [expr {$y0 - 0.42}]
                break
            }
        }
    }
    rect m4 [expr {$x + 1.0}] $bottom [expr {$x + 1.4}] [expr {$y1 + 1.9}]
}

# Tap the plates with a via2 on a unit's contact, and return the lines down to the
# channel. A column joins its plate in its bottom ring unit. The trim groups and the
# main-P sites above the block drop their own lines under the block.
proc ::crest::refgen::plate_lines {plan} {
    variable columns
    variable block_column
    variable block_taps
    set taps {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$column < $block_column || $column > $block_column + 3} {
            set net [net $plan 0 $column]
            lappend taps [list $net $column [expr {$net eq "plate_p" ? 2.5 : 3.1}] 0]
        }
    }
    foreach {net column offset tapped} $block_taps {
        lappend taps [list $net $column $offset {*}$tapped]
    }

    set lines {}
    foreach tap $taps {
        lassign $tap net column offset
        set top 0
        foreach row [lrange $tap 3 end] {
            lassign [site $row $column] x y
            via2 [expr {$x + $offset}] [expr {$y + 1.2}]
            set top [expr {max($top, $y + 1.4)}]
        }
        lappend lines [list $net [expr {$x + $offset}] $top]
    }
    return $lines
}

# Draw the channel: a metal3 track for each net, fed by metal2 lines from both sides
proc ::crest::refgen::channel {lines} {
    variable tracks
    variable track_y
    set extent [dict create]
    foreach line $lines {
        lassign $line net x end
        set y [expr {$track_y + [lsearch $tracks $net] + 0.3}]
        rect m2 [expr {$x - 0.15}] [expr {min($y, $end) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $end) + 0.05}]
        via2 $x $y
        dict lappend extent $net $x
    }
    dict for {net xs} $extent {
        set y [expr {$track_y + [lsearch $tracks $net] + 0.3}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.3}]
    }
}

# Draw one slice: the inverter or nand on vdd and vss, then the plate driver on vrefp
# and vrefn. Returns the plate line down to its channel track.
proc ::crest::refgen::slice {bit x0} {
    variable rail_logic_n
    variable rail_logic_p
    variable rail_vrefn
    variable rail_body
    variable rail_vrefp
    variable slices
    set main [expr {$bit eq "main"}]
    set col_a [expr {$x0 + 1.5}]
    set col_b [expr {$x0 + 3.6}]
    set col_c [expr {$x0 + 3.0}]
    set set_b [expr {$x0 + 5.45}]
    set plate [expr {$x0 + 0.95}]
    if {$main} {
        lassign {XNS XPS XNP XPP plate_p} n_logic p_logic n_driver p_driver net
    } else {
        lassign [list XNA$bit XPA$bit XNT$bit XPT$bit plate$bit] n_logic p_logic n_driver p_driver net
    }
    lassign [dict get $slices $bit] w_p w_n

    # Place the ref_set devices and take their drains to set_b
    lassign [device $n_logic nfet_01v8 0.84 $col_b $rail_logic_n on] dn gn
    lassign [device $p_logic pfet_01v8 1 $col_b $rail_logic_p on] dp gp
    to_bus $col_b $gn
    to_bus $col_b $gp
    source_strip $col_b $dp $rail_logic_p
    foreach y [list $dn $dp] {
        via1 [expr {$col_b + 0.22}] $y
        rect m2 [expr {$col_b + 0.22}] [expr {$y - 0.16}] [expr {$set_b + 0.15}] [expr {$y + 0.16}]
    }
    set low [expr {$dn - 0.16}]

    # Ground the inverter, or add the trim devices of the nand
    if {$main} {
        source_strip $col_b $dn $rail_logic_n
    } else {
        device XNB$bit nfet_01v8 0.84 $col_a $rail_logic_n on
        device XPB$bit pfet_01v8 1 $col_a $rail_logic_p on
        source_strip $col_a $dn $rail_logic_n
        source_strip $col_a $dp $rail_logic_p
        via1 [expr {$col_a + 0.22}] $dn
        via1 [expr {$col_b - 0.22}] $dn
        rect m2 [expr {$col_a + 0.22}] [expr {$dn - 0.16}] [expr {$col_b - 0.22}] [expr {$dn + 0.16}]
        via1 [expr {$col_a + 0.22}] $dp
        rect m2 [expr {$col_a + 0.22}] [expr {$dp - 0.16}] [expr {$col_b + 0.22}] [expr {$dp + 0.16}]

        # Bring the trim bit up from the bottom edge to both gates
        rect m2 $x0 0 [expr {$x0 + 0.3}] [expr {$gp + 0.13}]
        foreach y [list $gn $gp] {
            gate_via $col_a $y
            rect m2 $x0 [expr {$y - 0.13}] $col_a [expr {$y + 0.13}]
        }
    }

    # Place the driver pair between vrefn and vrefp
    lassign [device $n_driver nfet_01v8 $w_n $col_c $rail_body under] dn gn
    lassign [device $p_driver pfet_01v8 $w_p $col_c $rail_vrefp on] dp gp
    source_strip $col_c $dn $rail_vrefn
    source_strip $col_c $dp $rail_vrefp
    foreach y [list $gn $gp] {
        gate_via $col_c $y
        rect m2 $col_c [expr {$y - 0.13}] [expr {$set_b + 0.15}] [expr {$y + 0.13}]
    }
    foreach y [list $dn $dp] {
        via1 [expr {$col_c + 0.22}] $y
        rect m2 [expr {$plate - 0.15}] [expr {$y - 0.16}] [expr {$col_c + 0.22}] [expr {$y + 0.16}]
    }

    # Run set_b up to both driver gates
    rect m2 [expr {$set_b - 0.15}] $low [expr {$set_b + 0.15}] [expr {$gp + 0.13}]
    return [list $net $plate [expr {$dn - 0.16}]]
}

# Draw the reset switch under the spine, with ref_rst from the bottom edge and out to
# the right edge
proc ::crest::refgen::reset_switch {} {
    variable rail_vrefn
    variable rail_body
    variable spine_x
    variable foot_y
    variable right
    set x [expr {$spine_x - 1.2}]
    set x_rst [expr {$x - 1.4}]
    lassign [device XNR nfet_01v8 4 $x $rail_body under] d g
    source_strip $x $d $rail_vrefn

    # Bring ref_rst to the gate
    gate_via $x $g
    rect m2 [expr {$x_rst - 0.15}] 0 [expr {$x_rst + 0.15}] [expr {$g + 0.13}]
    rect m2 [expr {$x_rst - 0.15}] [expr {$g - 0.13}] $x [expr {$g + 0.13}]

    # Take the drain to the right edge and up the via stack to the spine
    via1 [expr {$x + 0.22}] $d
    rect m2 [expr {$x + 0.22}] [expr {$d - 0.25}] $right [expr {$d + 0.25}]
    rect m2 [expr {$spine_x - 0.15}] [expr {$d - 0.25}] [expr {$spine_x + 0.15}] [expr {$foot_y + 0.2}]
    via2 $spine_x $foot_y
    rect m3 [expr {$spine_x - 0.25}] $foot_y [expr {$spine_x + 0.25}] [expr {$foot_y + 0.7}]
    via3 $spine_x [expr {$foot_y + 0.7}]
    return [list $x_rst [expr {$d - 0.25}] [expr {$d + 0.25}]]
}

proc ::crest::refgen::draw {} {
    variable rows
    variable pitch_y
    variable array_y
    variable straps
    variable strap_width
    variable rail_logic_n
    variable rail_logic_p
    variable rail_vrefn
    variable rail_body
    variable rail_vrefp
    variable bus_y
    variable slice_x
    variable slice_width
    variable slices
    variable spine_x
    variable foot_y
    variable right
    variable tracks
    variable track_y
    variable unit_cell ""
    load refgen -force
    snap internal
    set top [expr {$array_y + ($rows - 1) * $pitch_y + 2.4}]

    # Draw the array and its plate lines
    set plan [plan]
    capacitors $plan
    set lines [plate_lines $plan]

    # Drop the spine from the output bus to the via stack
    rect m4 [expr {$spine_x - 0.2}] [expr {$foot_y + 0.45}] [expr {$spine_x + 0.2}] [expr {$array_y + 3.12}]

    # Draw the slices and the ref_set bus
    set x $slice_x
    foreach bit [dict keys $slices] {
        lappend lines [slice $bit $x]
        set x [expr {$x + $slice_width}]
    }
    set end [expr {$x - 0.4}]
    rect m3 6.0 $bus_y $end [expr {$bus_y + 0.5}]
    via2 6.15 [expr {$bus_y + 0.25}]
    rect m2 6.0 0 6.3 [expr {$bus_y + 0.25}]
    set reset [reset_switch]

    # Feed the channel, with vrefn from its strap
    lappend lines [list vrefn 3.6 [expr {$track_y + [lsearch $tracks vrefn] + 0.3}]]
    channel $lines

    # Tie each rail to its strap
    set far [expr {$spine_x - 0.2}]
    foreach {net y x1} [list vss $rail_logic_n $end vdd $rail_logic_p $end vrefn $rail_vrefn $far \
                             vss $rail_body $far vrefp $rail_vrefp $end] {
        rect m1 0 $y $x1 [expr {$y + 0.5}]
        via1 [expr {[dict get $straps $net] + $strap_width / 2.0}] [expr {$y + 0.25}]
    }

    # Label the ports in the order of the subcircuit
    lassign $reset x_rst y0 y1
    set ports [list out [list $spine_x $y0 $right $y1] \
                    ref_rst [list [expr {$x_rst - 0.15}] 0 [expr {$x_rst + 0.15}] 1.0] \
                    ref_set {6.0 0 6.3 1.0}]
    set x $slice_x
    foreach bit [dict keys $slices] {
        if {$bit ne "main"} {
            lappend ports trim$bit [list $x 0 [expr {$x + 0.3}] 1.0]
        }
        set x [expr {$x + $slice_width}]
    }
    foreach net {vrefp vrefn vdd vss} {
        set x [dict get $straps $net]
        rect m2 $x 0 [expr {$x + $strap_width}] $top
        lappend ports $net [list $x 0 [expr {$x + $strap_width}] $top]
    }
    set result [dict create]
    foreach {name shape} $ports {
        lassign $shape x0 y0 x1 y1
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        label $name center metal2
        port make
        dict set result $name [list metal2 {*}[lmap value $shape {format %.3f $value}]]
    }
    select clear
    return $result
}
