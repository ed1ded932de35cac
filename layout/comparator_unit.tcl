# Comparator unit layout

set here [file dirname [file normalize [info script]]]
foreach block {rows refgen dtsa output_latch comparator_clock} {
    source [file join $here $block.tcl]
}

namespace eval ::crest::comparator_unit {
    # Set the block origins in um. The sense amplifier sits right of the reference
    # generator, with the clock and the latch below it, where its pins face. The clock's
    # x puts its ev pin straight under the sense amplifier's.
    variable dtsa_at {140 30}
    variable clock_at {147.98 14}
    variable latch_at {172 15}

    # Set how far both inputs rise above the sense amplifier before they part
    variable input_rise 2.4

    # Set the supply straps, two rails over the top and two columns on the right
    variable vss_rail {103 104.5}
    variable vdd_rail {106 107.5}
    variable vdd_column {186 187.5}
    variable vss_column {188.5 190}
}

# Paint one rectangle, in microns
proc ::crest::comparator_unit::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place a block's cell with its lower-left corner at x y
proc ::crest::comparator_unit::place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

# A port of a placed block: {layer x0 y0 x1 y1} in unit coordinates
proc ::crest::comparator_unit::pin {ports name origin} {
    lassign [dict get $ports $name] layer x0 y0 x1 y1
    lassign $origin dx dy
    return [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Centre of a pin along x
proc ::crest::comparator_unit::centre_x {pin} {
    return [expr {([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
}

# A vertical metal2 wire 0.3 um wide centred on x
proc ::crest::comparator_unit::riser {x y0 y1} {
    rect m2 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# A metal2 to metal3 via with its pads
proc ::crest::comparator_unit::via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# A metal1 to metal2 via array over a strap crossing
proc ::crest::comparator_unit::via1_block {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

# Label a port of the unit on a rectangle of the top cell
proc ::crest::comparator_unit::label_port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc ::crest::comparator_unit::draw {} {
    variable dtsa_at
    variable clock_at
    variable latch_at
    variable input_rise
    variable vss_rail
    variable vdd_rail
    variable vdd_column
    variable vss_column

    # draw the four blocks, each in its own cell
    set refgen [::crest::refgen::draw]
    set dtsa [::crest::dtsa::draw]
    set latch [::crest::output_latch::draw]
    set clock [::crest::comparator_clock::draw]

    load comparator_unit -force
    snap internal
    place refgen 0 0
    place dtsa {*}$dtsa_at
    place comparator_clock {*}$clock_at
    place output_latch {*}$latch_at
    set top [lindex $vdd_rail 1]

    # both inputs up out of the sense amplifier alike, inp on to the top edge and ref
    # over to the reference generator's output
    # ref leaves the generator at its foot, but is taken up its right edge and brought
    # in from above as inp is, so that it passes no clock or control wire.
    set inp [pin $dtsa inp $dtsa_at]
    set inn [pin $dtsa inn $dtsa_at]
    set y_inputs [expr {[lindex $inn 4] + $input_rise}]
    foreach pin [list $inp $inn] {
        rect m3 [expr {[centre_x $pin] - 0.15}] [lindex $pin 4] [expr {[centre_x $pin] + 0.15}] $y_inputs
        via2 [centre_x $pin] $y_inputs
    }
    riser [centre_x $inp] $y_inputs $top
    set out [pin $refgen out {0 0}]
    set y_out [expr {([lindex $out 2] + [lindex $out 4]) / 2.0}]
    set x_turn [expr {[lindex $out 3] + 1.0}]
    rect m2 [lindex $out 3] [expr {$y_out - 0.15}] $x_turn [expr {$y_out + 0.15}]
    riser $x_turn $y_out $y_inputs
    via2 $x_turn $y_inputs
    rect m3 $x_turn [expr {$y_inputs - 0.2}] [centre_x $inn] [expr {$y_inputs + 0.2}]

    # evaluate clocks up into the sense amplifier
    set ev_from [pin $clock ev $clock_at]
    set ev_to [pin $dtsa ev $dtsa_at]
    riser [centre_x $ev_from] [lindex $ev_from 4] [lindex $ev_to 2]
    set evb_from [pin $clock ev_b $clock_at]
    set evb_to [pin $dtsa ev_b $dtsa_at]
    set y_jog [expr {([lindex $evb_from 4] + [lindex $evb_to 2]) / 2.0}]
    riser [centre_x $evb_from] [lindex $evb_from 4] [expr {$y_jog + 0.15}]
    rect m2 [expr {[centre_x $evb_from] - 0.15}] [expr {$y_jog - 0.15}] \
        [expr {[centre_x $evb_to] + 0.15}] [expr {$y_jog + 0.15}]
    riser [centre_x $evb_to] [expr {$y_jog - 0.15}] [lindex $evb_to 2]

    # outp down beside the latch into its set input
    set outp [pin $dtsa outp $dtsa_at]
    set set_in [pin $latch set $latch_at]
    set y_outp [expr {[lindex $set_in 2] - 2.0}]
    riser [centre_x $outp] [lindex $outp 2] [expr {$y_outp - 0.15}]
    rect m2 [expr {[centre_x $outp] - 0.15}] [expr {$y_outp - 0.15}] \
        [expr {[centre_x $set_in] + 0.15}] [expr {$y_outp + 0.15}]
    riser [centre_x $set_in] [expr {$y_outp - 0.15}] [lindex $set_in 2]

    # outn under the clock on metal3 into the latch's reset input
    set outn [pin $dtsa outn $dtsa_at]
    set reset_in [pin $latch reset $latch_at]
    set y_outn [expr {$y_out - 5.0}]
    riser [centre_x $outn] [lindex $outn 2] $y_outn
    via2 [centre_x $outn] $y_outn
    rect m3 [centre_x $outn] [expr {$y_outn - 0.2}] [centre_x $reset_in] [expr {$y_outn + 0.2}]
    via2 [centre_x $reset_in] $y_outn
    riser [centre_x $reset_in] $y_outn [lindex $reset_in 2]

    # clock and latch rails joined, so each row has one vdd and one vss rail
    set clock_vdd [pin $clock vdd $clock_at]
    set clock_vss [pin $clock vss $clock_at]
    set latch_vdd [pin $latch vdd $latch_at]
    set latch_vss [pin $latch vss $latch_at]
    rect m1 [lindex $clock_vdd 3] [lindex $clock_vdd 2] [lindex $latch_vdd 1] [lindex $clock_vdd 4]
    rect m1 [lindex $clock_vss 3] [lindex $clock_vss 2] [lindex $latch_vss 1] [lindex $latch_vss 4]

    # right-hand supply columns, fed from the rails over the top
    lassign $vdd_column vdd_x0 vdd_x1
    lassign $vss_column vss_x0 vss_x1
    rect m2 $vdd_x0 [lindex $latch_vss 2] $vdd_x1 $top
    rect m2 $vss_x0 [lindex $latch_vss 2] $vss_x1 [lindex $vss_rail 1]
    foreach {rails x1 column} [list \
            [list [pin $dtsa vdd $dtsa_at] $latch_vdd] $vdd_x1 $vdd_column \
            [list [pin $dtsa vss $dtsa_at] $latch_vss] $vss_x1 $vss_column] {
        foreach rail $rails {
            rect m1 [lindex $rail 3] [lindex $rail 2] $x1 [lindex $rail 4]
            via1_block [lindex $column 0] [lindex $rail 2] [lindex $column 1] [lindex $rail 4]
        }
    }

    # rails over the reference generator, tied to its supply straps and the columns
    lassign $vss_rail vss_y0 vss_y1
    lassign $vdd_rail vdd_y0 vdd_y1
    lassign [pin $refgen vss {0 0}] layer ref_vss_x0 y0 ref_vss_x1 ref_top
    lassign [pin $refgen vdd {0 0}] layer ref_vdd_x0 y0 ref_vdd_x1 ref_top
    rect m1 0 $vss_y0 $vss_x1 $vss_y1
    rect m1 0 $vdd_y0 $vss_x1 $vdd_y1
    rect m2 $ref_vss_x0 $ref_top $ref_vss_x1 $vss_y1
    rect m2 $ref_vdd_x0 $ref_top $ref_vdd_x1 $vdd_y1
    via1_block $ref_vss_x0 $vss_y0 $ref_vss_x1 $vss_y1
    via1_block $ref_vdd_x0 $vdd_y0 $ref_vdd_x1 $vdd_y1
    via1_block $vss_x0 $vss_y0 $vss_x1 $vss_y1
    via1_block $vdd_x0 $vdd_y0 $vdd_x1 $vdd_y1

    # output and controls to the unit's edges
    set comp [pin $latch comp $latch_at]
    riser [centre_x $comp] [lindex $comp 4] $top
    set comp_en [pin $clock comp_en $clock_at]
    riser [centre_x $comp_en] [lindex $comp_en 2] 0
    set clk [pin $clock clk $clock_at]
    set x_clk [expr {[lindex $clk 1] - 2.0}]
    set y_clk [expr {([lindex $clk 2] + [lindex $clk 4]) / 2.0}]
    rect m1 [expr {$x_clk - 0.25}] [lindex $clk 2] [lindex $clk 3] [lindex $clk 4]
    via1_block [expr {$x_clk - 0.25}] [expr {$y_clk - 0.25}] [expr {$x_clk + 0.25}] [expr {$y_clk + 0.25}]
    riser $x_clk $y_clk 0

    # label the unit's ports
    foreach {name x y} [list inp [centre_x $inp] $top comp [centre_x $comp] $top \
            comp_en [centre_x $comp_en] 0 clk $x_clk 0] {
        set y0 [expr {$y > 0 ? $y - 0.3 : 0}]
        label_port $name m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] [expr {$y0 + 0.3}]
    }
    foreach name {ref_rst ref_set trim4 trim3 trim2 trim1 trim0} {
        lassign [dict get $refgen $name] layer x0 y0 x1 y1
        label_port $name m2 $x0 0 $x1 0.3
    }
    foreach name {vrefp vrefn} {
        lassign [dict get $refgen $name] layer x0 y0 x1 y1
        label_port $name m2 $x0 0 $x1 1.0
    }
    label_port vss m1 0 $vss_y0 $vss_x1 $vss_y1
    label_port vdd m1 0 $vdd_y0 $vss_x1 $vdd_y1
}

# Draw the unit, check it, and write its GDS
::crest::comparator_unit::draw
select top cell
drc style drc(full)
drc check
drc catchup
puts "comparator_unit: [drc list count total] DRC errors in Magic's full rules"
gds write comparator_unit.gds
puts "comparator_unit: wrote comparator_unit.gds"
quit -noprompt
