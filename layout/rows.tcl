# Digital-style row cells: shared drawing steps

namespace eval ::crest::rows {
    namespace export rect device via1 gate_pad strap stage column

    # Set the rows and the routing tracks between them
    variable ntop 2.8
    variable pbottom 5.5
    variable track1 3.55
    variable track2 4.15
    variable track3 4.75
}

# Paint a rectangle in microns
proc ::crest::rows::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Place a generated transistor centred on x y
proc ::crest::rows::device {name type x y args} {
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
proc ::crest::rows::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tap a gate strip on metal1
proc ::crest::rows::gate_pad {x xpad y} {
    rect li [expr {min($x, $xpad) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x, $xpad) + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$xpad - 0.115}] [expr {$y - 0.145}] [expr {$xpad + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$xpad - 0.085}] [expr {$y - 0.085}] [expr {$xpad + 0.085}] [expr {$y + 0.085}]
}

# Paint a strap over taps
proc ::crest::rows::strap {x0 x1 y0 y1 tap contact} {
    set yc [expr {($y0 + $y1) / 2.0}]
    rect m1 $x0 $y0 $x1 $y1
    rect $tap [expr {$x0 + 0.2}] [expr {$yc - 0.205}] [expr {$x1 - 0.2}] [expr {$yc + 0.205}]
    rect li [expr {$x0 + 0.24}] [expr {$yc - 0.085}] [expr {$x1 - 0.24}] [expr {$yc + 0.085}]
    rect $contact [expr {$x0 + 0.32}] [expr {$yc - 0.085}] [expr {$x1 - 0.32}] [expr {$yc + 0.085}]
    rect mcon [expr {$x0 + 0.4}] [expr {$yc - 0.085}] [expr {$x1 - 0.4}] [expr {$yc + 0.085}]
}

# Stack a pfet over an nfet
proc ::crest::rows::stage {pname nname x wp wn} {
    variable ntop
    variable pbottom
    device $pname pfet_01v8 $x [expr {$pbottom + $wp / 2.0}] w $wp l 0.15 nf 1
    device $nname nfet_01v8 $x [expr {$ntop - $wn / 2.0}] w $wn l 0.15 nf 1
    rect li [expr {$x - 0.085}] [expr {$ntop + 0.19}] [expr {$x + 0.085}] [expr {$pbottom - 0.235}]
}

# Extend a contact column
proc ::crest::rows::column {x y0 y1} {
    rect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}
