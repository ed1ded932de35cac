# Comparator clock layout

namespace eval ::crest::comparator_clock {
    namespace import ::crest::rows::*

    # Set the cell height; the rows and tracks are shared with the other row cell
    variable height 10.0
}

proc ::crest::comparator_clock::draw {} {
    variable height
    namespace upvar ::crest::rows ntop ntop
    namespace upvar ::crest::rows pbottom pbottom
    namespace upvar ::crest::rows track1 track1
    namespace upvar ::crest::rows track2 track2
    namespace upvar ::crest::rows track3 track3
    puts "Drawing comparator_clock"
    load comparator_clock -force
    snap internal
    set width 8.8
    set top [expr {$height - 1.0}]

    # Place the five stages
    set xi 1.2
    set xa 2.8
    set xb 4.4
    set xe 6.0
    set xf 7.6
    stage XI1 XI2 $xi 1 0.5
    stage XN1 XN3 $xa 1 1
    stage XN2 XN4 $xb 1 1
    stage XE1 XE2 $xe 3 1.5
    stage XF1 XF2 $xf 3 1.5

    # Draw supplies and well
    strap 0 $width 0 1.0 psd psc
    strap 0 $width $top $height nsd nsc
    rect nwell 0 [expr {$pbottom - 0.6}] $width $height

    # Tie sources to the rails
    foreach {x wp wn} [list $xi 1 0.5 $xe 3 1.5 $xf 3 1.5] {
        column [expr {$x - 0.22}] [expr {$pbottom + $wp}] $top
        column [expr {$x - 0.22}] [expr {$ntop - $wn}] 1.0
    }
    column [expr {$xa + 0.22}] [expr {$pbottom + 1}] $top
    column [expr {$xb - 0.22}] [expr {$pbottom + 1}] $top
    column [expr {$xb + 0.22}] [expr {$ntop - 1}] 1.0

    # Join drains and the nand stack
    foreach x [list $xi $xe $xf] {
        column [expr {$x + 0.22}] $ntop $pbottom
    }
    column [expr {$xa - 0.22}] $ntop $pbottom
    rect m1 [expr {$xa + 0.105}] [expr {$ntop - 1}] [expr {$xb - 0.105}] $ntop
    column [expr {$xb + 0.22}] $pbottom $track3

    # Bring clk from the left
    gate_pad $xi [expr {$xi - 0.22}] $track1
    rect m1 0 [expr {$track1 - 0.15}] [expr {$xi - 0.22}] [expr {$track1 + 0.15}]

    # Route clk_b
    gate_pad $xa [expr {$xa + 0.22}] $track2
    via1 [expr {$xi + 0.22}] $track2
    via1 [expr {$xa + 0.22}] $track2
    rect m2 [expr {$xi + 0.22}] [expr {$track2 - 0.15}] [expr {$xa + 0.22}] [expr {$track2 + 0.15}]

    # Bring comp_en from below
    gate_pad $xb [expr {$xb - 0.22}] $track1
    via1 [expr {$xb - 0.22}] $track1
    rect m2 [expr {$xb - 0.37}] 0 [expr {$xb - 0.07}] $track1

    # Route nand_o
    gate_pad $xe [expr {$xe - 0.22}] $track3
    foreach x [list [expr {$xa - 0.22}] [expr {$xb + 0.22}] [expr {$xe - 0.22}]] {
        via1 $x $track3
    }
    rect m2 [expr {$xa - 0.22}] [expr {$track3 - 0.15}] [expr {$xe - 0.22}] [expr {$track3 + 0.15}]

    # Route ev
    gate_pad $xf [expr {$xf - 0.22}] $track1
    rect m1 [expr {$xe + 0.22}] [expr {$track1 - 0.15}] [expr {$xf - 0.22}] [expr {$track1 + 0.15}]

    # Take ev and ev_b up
    foreach x [list [expr {$xe + 0.22}] [expr {$xf + 0.22}]] {
        via1 $x [expr {$pbottom + 1.5}]
        rect m2 [expr {$x - 0.15}] [expr {$pbottom + 1.5}] [expr {$x + 0.15}] $height
    }

    # Label the ports
    set ports [dict create]
    foreach {name layer x0 y0 x1 y1} [list \
            clk m1 0 [expr {$track1 - 0.15}] 0.3 [expr {$track1 + 0.15}] \
            comp_en m2 [expr {$xb - 0.37}] 0 [expr {$xb - 0.07}] 0.3 \
            ev m2 [expr {$xe + 0.07}] [expr {$height - 0.3}] [expr {$xe + 0.37}] $height \
            ev_b m2 [expr {$xf + 0.07}] [expr {$height - 0.3}] [expr {$xf + 0.37}] $height \
            vdd m1 0 $top $width $height \
            vss m1 0 0 $width 1.0] {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
        dict set ports $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3f $v}]]
    }
    return $ports
}
