# Double-tail sense amplifier layout

namespace eval ::crest::dtsa {
    # Size the first-stage tail (the tail fault narrows it)
    variable tail_width 4

    # Size the integration capacitors, inner edges fixed 3.6 um off the axis
    variable cap_size 3

    # Set the axis and the rows
    variable axis 15.6
    variable width 31.2
    variable nrow 1.82
    variable prow 3.4
    variable pbottom 6.6
    variable height 12.1
}

# Paint a rectangle in microns
proc ::crest::dtsa::rect {layer x0 y0 x1 y1} {
    set left [expr {min($x0, $x1)}]
    set right [expr {max($x0, $x1)}]
    set bottom [expr {min($y0, $y1)}]
    set top [expr {max($y0, $y1)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a square centred on x y
proc ::crest::dtsa::square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a generated device by its origin
proc ::crest::dtsa::device {name type x y orient args} {
    # gencell places by the bounding box, so place the generated cell again by its origin
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Place a transistor without guard ring
proc ::crest::dtsa::mos {name type x y w l nf {viagate 0}} {
    device $name $type $x $y 0 w $w l $l nf $nf guard 0 viagate $viagate
}

# Drop vias with pads
proc ::crest::dtsa::via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc ::crest::dtsa::via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc ::crest::dtsa::via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Stack vias from metal1 to metal4, the metal3 pad sized for its minimum area
proc ::crest::dtsa::stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    square m3 $x $y 0.25
}

# Tap a gate strip on metal1
proc ::crest::dtsa::gate_pad {x xpad y} {
    rect li [expr {min($x, $xpad) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $xpad) + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$xpad - 0.115}] [expr {$y - 0.145}] [expr {$xpad + 0.115}] [expr {$y + 0.145}]
    square mcon $xpad $y 0.085
}

# Extend a contact column
proc ::crest::dtsa::column {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# Run a horizontal wire
proc ::crest::dtsa::hwire {layer x0 x1 y} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - 0.15}] [expr {max($x0, $x1)}] [expr {$y + 0.15}]
}

# Run a vertical wire
proc ::crest::dtsa::vwire {layer x y0 y1} {
    rect $layer [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}]
}

# Take the supply straps over taps from the row cells
namespace eval ::crest::dtsa {
    namespace import ::crest::rows::strap
}

# Place one side of the second stage (side -1 is the left, mirrored on the right)
proc ::crest::dtsa::second_stage {side} {
    variable axis
    variable nrow
    variable prow
    variable pbottom
    set s [expr {$side < 0 ? "1" : "2"}]
    set half [expr {$side < 0 ? "A" : "B"}]
    set inverter [expr {$side < 0 ? "N" : "O"}]
    set orient [expr {$side < 0 ? "0" : "h"}]
    set xt [expr {$axis + $side * 0.7}]
    set xl [expr {$axis + $side * 1.9}]
    set xo [expr {$axis + $side * 3.1}]
    set xh [expr {$axis + $side * 4.4}]
    set xr [expr {$axis + $side * 5.2}]
    set xd [expr {$axis + $side * 5.42}]
    set xe [expr {$axis + $side * 6.0}]
    set xv [expr {$axis + $side * 1.0}]
    set ytrack 2.78
    set ylow [expr {$prow - 0.32}]
    set ytop [expr {$prow + 2.32}]
    set yvdd 5.7

    # Place tail half, latch pair, inverter, hold and reset
    mos XT2$half nfet_01v8 $xt $nrow 0.5 0.15 1
    mos XLN$s nfet_01v8 $xl $nrow 1 0.5 1
    mos XLP$s pfet_01v8 $xl [expr {$prow + 0.5}] 1 0.15 1
    mos X${inverter}N nfet_01v8 $xo $nrow 1 0.15 1
    mos X${inverter}P pfet_01v8 $xo [expr {$prow + 1}] 2 0.15 1
    device XH$s pfet_01v8 $xh [expr {$prow + 1}] $orient w 2 l 0.15 nf 2 guard 0 viagate 0
    mos XN$s nfet_01v8 $xr $nrow 1 0.15 1

    # Join the tail half to the latch source
    rect m1 [expr {$xt + $side * 0.22}] [expr {$nrow - 0.15}] [expr {$xl - $side * 0.395}] [expr {$nrow + 0.15}]
    via1 [expr {$xt + $side * 0.22}] [expr {$nrow + 0.1}]

    # Tie nfet sources to vss
    foreach x [list $xt $xo $xr] {
        column [expr {$x - $side * 0.22}] $nrow 1.0
    }

    # Tie pfet sources to the vdd strap
    column [expr {$xl - $side * 0.22}] [expr {$prow + 1}] $yvdd
    column [expr {$xo - $side * 0.22}] [expr {$prow + 2}] $yvdd
    column [expr {$xh - $side * 0.48}] [expr {$prow + 2}] $yvdd
    column [expr {$xh + $side * 0.48}] [expr {$prow + 2}] $yvdd
    rect m1 [expr {$xv - $side * 0.16}] [expr {$yvdd - 0.15}] [expr {$xh + $side * 0.595}] [expr {$yvdd + 0.15}]
    stack $xv $yvdd

    # Join the latch node on its track
    column [expr {$xl + $side * 0.395}] $nrow $ytrack
    column [expr {$xl + $side * 0.22}] $ytrack [expr {$prow + 0.5}]
    column $xh $ytrack [expr {$prow + 1}]
    rect m1 [expr {$xl + $side * 0.105}] [expr {$ytrack - 0.115}] [expr {$xh + $side * 0.115}] [expr {$ytrack + 0.115}]

    # Join the latch gates and the inverter gates, and tap the inverter from the track
    # Poly bridges the gate contacts, which are too close to stand apart.
    foreach x [list $xl $xo] {
        rect poly [expr {$x - 0.165}] [expr {$nrow + 0.6}] [expr {$x + 0.165}] [expr {$prow - 0.2}]
        rect li [expr {$x - 0.085}] [expr {$nrow + 0.69}] [expr {$x + 0.085}] [expr {$prow - 0.235}]
    }
    square mcon $xo $ytrack 0.085

    # Take the inverter output out to its port on metal2
    set xout [expr {$xo + $side * 0.22}]
    set xport [expr {$axis + $side * 14.38}]
    via1 $xout $nrow
    via1 $xout [expr {$prow + 0.35}]
    vwire m2 $xout $nrow [expr {$prow + 0.35}]
    hwire m2 $xout $xport 2.0
    vwire m2 $xport 0 2.0

    # Drop the integration node from its capacitor's top plate
    # Metal3 keeps 1.34 um from the capacitor, so the drop stays on metal4 down to
    # the top of the second stage.
    set ydrop [expr {$prow + 1.9}]
    vwire m4 $xd $ylow [expr {$pbottom + 0.875}]
    stack $xd $ydrop
    stack $xd $ylow

    # Tap both hold gates and the reset drain
    # The hold device's fingers have their gate contacts at opposite ends, so the
    # integration node reaches one from below and the other from above.
    column $xd $nrow $ylow
    column $xd $ydrop $ytop
    gate_pad [expr {$xh + $side * 0.24}] $xd $ylow
    gate_pad [expr {$xh - $side * 0.24}] $xd $ytop

    # Tap the reset gate for ev_b below the row
    set ypad 1.32
    rect li [expr {min($xr, $xe) - 0.085}] [expr {$nrow - 0.86}] [expr {max($xr, $xe) + 0.085}] [expr {$nrow - 0.69}]
    rect li [expr {$xe - 0.085}] [expr {$nrow - 0.86}] [expr {$xe + 0.085}] [expr {$ypad + 0.085}]
    square mcon $xe $ypad 0.085
    via1 $xe $ypad
    via2 $xe $ypad
}

proc ::crest::dtsa::draw {} {
    variable tail_width
    variable cap_size
    variable axis
    variable width
    variable nrow
    variable prow
    variable pbottom
    variable height
    puts "Drawing dtsa"
    load dtsa -force
    snap internal
    set x0 $axis
    set top [expr {$height - 1.0}]

    # Set the pair buses and the tracks
    set ylo [expr {$pbottom + 0.5}]
    set ymid [expr {$pbottom + 1.875}]
    set yhi [expr {$pbottom + 3.25}]
    set ygate [expr {$pbottom + 4.07}]
    set tinn [expr {$pbottom - 0.32}]

    # Place the tail on the axis, centred on the pair
    # Its gate contacts then sit as far below the inn strip as above the inp strip.
    set tail_bottom [expr {$ymid - $tail_width / 2.0}]
    set tail_top [expr {$ymid + $tail_width / 2.0}]
    mos XT1 pfet_01v8 $x0 $ymid $tail_width 0.15 1

    # Place the pair halves and dummies
    # The source contacts carry metal1 only near the tail1 bus, so that the dip and din
    # buses cross no tail1 metal.
    set pitch 0.64
    set half 4.85
    foreach {name xc} [list XPL [expr {$x0 - $half}] XPR [expr {$x0 + $half}]] {
        device $name pfet_01v8_lvt $xc [expr {$pbottom + 1.875}] 0 w 3.75 l 0.35 nf 12 \
            guard 0 viadrn 30
    }
    foreach {name xd} [list XDL [expr {$x0 - 9.6}] XDR [expr {$x0 + 9.6}]] {
        mos $name pfet_01v8_lvt $xd [expr {$pbottom + 1.875}] 3.75 0.35 1 100
        rect m1 [expr {$xd - 0.435}] [expr {$pbottom - 0.48}] [expr {$xd + 0.435}] $top
    }

    # Place the second stage below the pair
    second_stage -1
    second_stage 1

    # Draw supplies and well
    strap 0 $width 0 1.0 psd psc
    strap 0 $width $top $height nsd nsc

    # Take the well down over the whole width
    # One straight lower edge under the second stage's pfets keeps every finger and
    # dummy of the pair at the same distance from it, so the well proximity effect is
    # the same for both halves.
    rect nwell 0 [expr {$nrow + 0.9}] $width $height

    # Wire the pair units (A is XM1, B is XM2)
    set units [list A B B A A B B A A B B A]
    set xa [list]
    set xb [list]
    for {set u 0} {$u < 12} {incr u} {
        set xc [expr {$u < 6 ? $x0 - $half : $x0 + $half}]
        set k [expr {$u % 6}]
        set xdrain [expr {$xc + (2 * $k - 5) * $pitch}]
        set fingers [list [expr {$xdrain - $pitch / 2}] [expr {$xdrain + $pitch / 2}]]
        if {[lindex $units $u] eq "A"} {
            via1 $xdrain $yhi
            foreach xf $fingers { via1 $xf $ygate }
            lappend xa $xdrain
        } else {
            via1 $xdrain $ylo
            foreach xf $fingers { via1 $xf [expr {$pbottom - 0.32}] }
            lappend xb $xdrain
        }
        via1 [expr {$xdrain - $pitch}] $ymid
        via1 [expr {$xdrain + $pitch}] $ymid

        # Enlarge the gate pads, which alone are under the metal1 minimum area
        foreach xf $fingers {
            square m1 $xf $ygate 0.16
            square m1 $xf [expr {$pbottom - 0.32}] 0.16
        }
    }

    # Run the tail1, dip and din buses
    set xdv [expr {$x0 - 10.4}]
    set xdv2 [expr {$x0 + 10.4}]
    column [expr {$x0 - 0.22}] [expr {min($tail_bottom, $ymid - 0.16)}] [expr {max($tail_top, $ymid + 0.16)}]
    via1 [expr {$x0 - 0.22}] $ymid
    hwire m2 [expr {$x0 - $half - 6 * $pitch}] [expr {$x0 + $half + 6 * $pitch}] $ymid
    hwire m2 $xdv [lindex $xa end] $yhi
    hwire m2 [lindex $xb 0] $xdv2 $ylo

    # Tie the tail source to vdd
    column [expr {$x0 + 0.22}] $tail_top $top

    # Run the inp and inn strips
    hwire m2 [expr {[lindex $xa 0] - $pitch / 2}] [expr {[lindex $xa end] + $pitch / 2}] $ygate
    hwire m2 [expr {[lindex $xb 0] - $pitch / 2}] [expr {[lindex $xb end] + $pitch / 2}] $tinn

    # Cross-couple the latch
    # Each node crosses the axis on metal2 and lands on the far gate strip through a
    # short stub of local interconnect. latch_n runs over the latch pfets rather than
    # beside latch_p, which keeps their coupling low and the two loads equal.
    foreach {side yrun ytap} [list -1 [expr {$prow - 0.76}] [expr {$prow - 0.76}] \
            1 [expr {$prow + 0.15}] [expr {$prow - 0.3}]] {
        set xnear [expr {$x0 + $side * 2.2}]
        set xfar [expr {$x0 - $side * 1.3}]
        via1 $xnear 2.78
        rect m2 [expr {$xnear - 0.16}] [expr {min(2.62, $yrun - 0.15)}] [expr {$xnear + 0.16}] [expr {max(2.94, $yrun + 0.15)}]
        hwire m2 $xnear $xfar $yrun
        rect m2 [expr {$xfar - 0.16}] [expr {min($ytap, $yrun) - 0.16}] [expr {$xfar + 0.16}] [expr {max($ytap, $yrun) + 0.16}]
        gate_pad [expr {$x0 - $side * 1.9}] $xfar $ytap
        via1 $xfar $ytap
    }

    # Route ev_b from the tail gate to the reset gates and the port
    # Only local interconnect leaves the gate contact under the inn strip, and the metal
    # starts well below the strip, to keep ev_b off ref.
    set yevb 4.6
    set ypad [expr {$pbottom - 1.5}]
    rect li [expr {$x0 - 0.085}] $ypad [expr {$x0 + 0.085}] [expr {$tail_bottom - 0.32}]
    gate_pad $x0 $x0 $ypad
    column $x0 $ypad $yevb
    stack $x0 $yevb
    vwire m4 $x0 1.32 $yevb
    via3 $x0 1.32
    hwire m3 [expr {$x0 - 6.0}] [expr {$x0 + 6.0}] 1.32
    set xevb [expr {$x0 + 1.3}]
    via2 $xevb 1.32
    vwire m2 $xevb 0 1.32

    # Bring vdd down to the second-stage strap
    foreach side {-1 1} {
        set xv [expr {$x0 + $side * 1.0}]
        vwire m4 $xv 5.7 [expr {$top + 0.5}]
        stack $xv [expr {$top + 0.5}]
    }

    # Route ev and join the tail2 halves
    rect li [expr {$x0 - 0.785}] [expr {$nrow - 0.61}] [expr {$x0 + 0.785}] [expr {$nrow - 0.44}]
    gate_pad $x0 $x0 1.3
    via1 $x0 1.3
    hwire m2 [expr {$x0 - 1.4}] $x0 1.3
    vwire m2 [expr {$x0 - 1.4}] 0 1.3
    hwire m2 [expr {$x0 - 0.92}] [expr {$x0 + 0.92}] [expr {$nrow + 0.1}]

    # Place the integration capacitors
    set ycap [expr {$pbottom + 1.875}]
    set xcap [expr {3.6 + $cap_size / 2.0}]
    device XCI1 cap_mim_m3_1 [expr {$x0 - $xcap}] $ycap 0 w $cap_size l $cap_size
    device XCI2 cap_mim_m3_1 [expr {$x0 + $xcap}] $ycap h w $cap_size l $cap_size

    # Link each top plate to its bus at the bus's own height
    foreach {side yv} [list -1 $yhi 1 $ylo] {
        set xv [expr {$x0 + $side * 10.4}]
        rect m4 [expr {$x0 + $side * (3.0 + $cap_size)}] [expr {$yv - 0.3}] [expr {$xv - $side * 0.2}] [expr {$yv + 0.3}]
        via3 $xv $yv
        via2 $xv $yv
        square m3 $xv $yv 0.3

        # Tie bottom plates to vss outside the second stage
        set xs [expr {$x0 + $side * 7.6}]
        rect m3 [expr {$xs - 0.3}] 0.2 [expr {$xs + 0.3}] [expr {$ycap - 1.0}]
        via2 $xs 0.5
        via1 $xs 0.5
    }

    # Bring both inputs down from the top edge on metal3, mirrored about the axis
    # Both lines run down to the lower strip, so each crosses the same buses and the
    # other input's strip.
    set xinp [expr {$x0 + 2.05}]
    set xinn [expr {$x0 - 2.05}]
    foreach {x ystrip} [list $xinp $ygate $xinn $tinn] {
        rect m3 [expr {$x - 0.15}] [expr {$tinn - 0.2}] [expr {$x + 0.15}] $height
        via2 $x $ystrip
    }

    # Label the ports
    set ports [dict create]
    foreach {name layer x y0 y1} [list \
            inp m3 $xinp [expr {$height - 0.3}] $height \
            inn m3 $xinn [expr {$height - 0.3}] $height \
            ev m2 [expr {$x0 - 1.4}] 0 0.3 \
            ev_b m2 $xevb 0 0.3 \
            outn m2 [expr {$x0 - 14.6 + 0.22}] 0 0.3 \
            outp m2 [expr {$x0 + 14.6 - 0.22}] 0 0.3] {
        set port [list $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1]
        dict set ports $name $port
    }
    dict set ports vdd [list m1 0 $top $width $height]
    dict set ports vss [list m1 0 0 $width 1.0]
    dict for {name port} $ports {
        lassign $port layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        port make
        dict set ports $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3f $v}]]
    }
    return $ports
}
