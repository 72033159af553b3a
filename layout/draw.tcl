# Drawing procedures shared by the block scripts. Coordinates are in um.

# TERMINALS
# Centre of a device terminal's label, snapped to 10 nm. The kit's generators
# label single-finger devices only (D G S B, R1 R2 B, C1 C2).
proc terminal {inst label} {
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    return [list [expr {round(50 * ($x1 + $x2)) / 100.0}] [expr {round(50 * ($y1 + $y2)) / 100.0}]]
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Straight wire from (x1, y1) to (x2, y2), horizontal first.
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x2 + $h}] [expr {max($y1, $y2) + $h}]
}

# One cut of 0.19 um with its landing pads. A via drawn over a generator's own
# via merges into an illegal cut, so land beside it.
proc via {cut x y} {
    rect $cut [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# PORTS
proc pin {name layer x y {size 0.5}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# INSTANCES
# Device from the kit's generator with its lower left corner at (x, y).
proc device {name generator x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    select clear
}
