# Output latch layout

namespace eval ::crest::output_latch {
    # Set the rows and the routing tracks between them
    variable height 9.0
    variable ntop 2.8
    variable pbottom 5.5
    variable track1 3.55
    variable track2 4.15
    variable track3 4.75
}

# Paint a rectangle in microns
proc ::crest::output_latch::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place a generated transistor centred on x y
proc ::crest::output_latch::device {name type x y args} {
    # gencell places by the bounding box, so place the generated cell again by its origin
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Drop a via1 with pads
proc ::crest::output_latch::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tap a gate strip on metal1
proc ::crest::output_latch::gate_pad {x xpad y} {
    rect li [expr {min($x, $xpad) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $xpad) + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$xpad - 0.115}] [expr {$y - 0.145}] [expr {$xpad + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$xpad - 0.085}] [expr {$y - 0.085}] [expr {$xpad + 0.085}] [expr {$y + 0.085}]
}

# Paint a strap over taps
proc ::crest::output_latch::strap {x0 x1 y0 y1 tap contact} {
    set yc [expr {($y0 + $y1) / 2.0}]
    rect m1 $x0 $y0 $x1 $y1
    rect $tap [expr {$x0 + 0.2}] [expr {$yc - 0.205}] [expr {$x1 - 0.2}] [expr {$yc + 0.205}]
    rect li [expr {$x0 + 0.24}] [expr {$yc - 0.085}] [expr {$x1 - 0.24}] [expr {$yc + 0.085}]
    rect $contact [expr {$x0 + 0.32}] [expr {$yc - 0.085}] [expr {$x1 - 0.32}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$yc - 0.085}] [expr {$x1 - 0.4}] [expr {$yc + 0.085}]
}

# Stack a pfet over an nfet
proc ::crest::output_latch::stage {pname nname x wp wn} {
    variable ntop
    variable pbottom
    device $pname pfet_01v8 $x [expr {$pbottom + $wp / 2.0}] w $wp l 0.15 nf 1
    device $nname nfet_01v8 $x [expr {$ntop - $wn / 2.0}] w $wn l 0.15 nf 1
    rect li [expr {$x - 0.085}] [expr {$ntop + 0.19}] [expr {$x + 0.085}] [expr {$pbottom - 0.235}]
}

# Extend a contact column
proc ::crest::output_latch::column {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

proc ::crest::output_latch::draw {} {
    variable height
    variable ntop
    variable pbottom
    variable track1
    variable track2
    variable track3
    puts "Drawing output_latch"
    load output_latch -force
    snap internal
    set width 10.4
    set top [expr {$height - 1.0}]
    set pup [expr {$pbottom + 2}]
    set ndown [expr {$ntop - 0.5}]

    # Mirror the nor gates about x = 3.6
    set xa1 1.2
    set xa2 2.8
    set xb2 4.4
    set xb1 6.0
    set xc 7.6
    set xd 9.2
    stage XA1 XA3 $xa1 2 0.5
    stage XA2 XA4 $xa2 2 0.5
    stage XB2 XB4 $xb2 2 0.5
    stage XB1 XB3 $xb1 2 0.5

    # Add the output inverters
    stage XC1 XC2 $xc 1 0.5
    stage XD1 XD2 $xd 2 1

    # Draw supplies and well
    strap 0 $width 0 1.0 psd psc
    strap 0 $width $top $height nsd nsc
    rect nwell 0 [expr {$pbottom - 0.6}] $width $height

    # Tie sources to the rails
    foreach x [list [expr {$xa1 - 0.22}] [expr {$xb1 + 0.22}]] {
        column $x $pup $top
    }
    foreach x [list [expr {$xa1 - 0.22}] [expr {$xa2 - 0.22}] [expr {$xb2 + 0.22}] [expr {$xb1 + 0.22}]] {
        column $x $ndown 1.0
    }
    column [expr {$xc - 0.22}] [expr {$pbottom + 1}] $top
    column [expr {$xc - 0.22}] $ndown 1.0
    column [expr {$xd - 0.22}] $pup $top
    column [expr {$xd - 0.22}] [expr {$ntop - 1}] 1.0

    # Join the series pfets
    rect m1 [expr {$xa1 + 0.105}] $pbottom [expr {$xa2 - 0.105}] $pup
    rect m1 [expr {$xb1 - 0.105}] $pbottom [expr {$xb2 + 0.105}] $pup

    # Join the nor outputs
    column [expr {$xa2 + 0.22}] $ntop $pbottom
    column [expr {$xb2 - 0.22}] $ntop $pbottom
    column [expr {$xa1 + 0.22}] $ntop $track3
    column [expr {$xb1 - 0.22}] $ntop $track2

    # Route comp_b
    gate_pad $xb2 [expr {$xb2 + 0.22}] $track3
    foreach x [list [expr {$xa1 + 0.22}] [expr {$xa2 + 0.22}] [expr {$xb2 + 0.22}]] {
        via1 $x $track3
    }
    rect m2 [expr {$xa1 + 0.22}] [expr {$track3 - 0.15}] [expr {$xb2 + 0.22}] [expr {$track3 + 0.15}]

    # Route q_int
    gate_pad $xa2 [expr {$xa2 - 0.22}] $track2
    gate_pad $xc [expr {$xc - 0.22}] $track2
    foreach x [list [expr {$xa2 - 0.22}] [expr {$xb2 - 0.22}] [expr {$xb1 - 0.22}] [expr {$xc - 0.22}]] {
        via1 $x $track2
    }
    rect m2 [expr {$xa2 - 0.22}] [expr {$track2 - 0.15}] [expr {$xc - 0.22}] [expr {$track2 + 0.15}]

    # Bring set and reset from below
    foreach {x xpad} [list $xa1 [expr {$xa1 - 0.22}] $xb1 [expr {$xb1 + 0.22}]] {
        gate_pad $x $xpad $track1
        via1 $xpad $track1
        rect m2 [expr {$xpad - 0.15}] 0 [expr {$xpad + 0.15}] $track1
    }

    # Wire the output inverters
    column [expr {$xc + 0.22}] $ntop $pbottom
    column [expr {$xd + 0.22}] $ntop $pbottom
    gate_pad $xd [expr {$xd - 0.22}] $track1
    rect m1 [expr {$xc + 0.22}] [expr {$track1 - 0.15}] [expr {$xd - 0.22}] [expr {$track1 + 0.15}]
    via1 [expr {$xd + 0.22}] [expr {$pbottom + 1.0}]
    rect m2 [expr {$xd + 0.07}] [expr {$pbottom + 1.0}] [expr {$xd + 0.37}] $height

    # Label the ports
    set ports [dict create]
    foreach {name layer x0 y0 x1 y1} [list \
            set m2 [expr {$xa1 - 0.37}] 0 [expr {$xa1 - 0.07}] 0.3 \
            reset m2 [expr {$xb1 + 0.07}] 0 [expr {$xb1 + 0.37}] 0.3 \
            comp m2 [expr {$xd + 0.07}] [expr {$height - 0.3}] [expr {$xd + 0.37}] $height \
            vdd m1 0 $top $width $height \
            vss m1 0 0 $width 1.0] {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
        dict set ports $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3f $v}]]
    }
    return $ports
}
