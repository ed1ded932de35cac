# Output latch layout

namespace eval ::crest::output_latch {
    namespace import ::crest::rows::*

    # Set the cell height; the rows and tracks are shared with the other row cell
    variable height 9.0
}

proc ::crest::output_latch::draw {} {
    variable height
    namespace upvar ::crest::rows ntop ntop
    namespace upvar ::crest::rows pbottom pbottom
    namespace upvar ::crest::rows track1 track1
    namespace upvar ::crest::rows track2 track2
    namespace upvar ::crest::rows track3 track3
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
