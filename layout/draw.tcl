# Drawing procedures shared by the block scripts. Coordinates are in um.

# CELLS
# Start a block cell afresh, also where an earlier run left its .mag.
proc begin {name} {
    array unset ::hooks
    drc off
    file delete $name.mag
    load $name -silent
    select top cell
    edit
}

# TERMINALS
# Centre of a device terminal's label, snapped to 10 nm. The kit's generators
# label single-finger devices only (D G S B, R1 R2 B, C1 C2).
proc terminal {inst label} {
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    return [list [expr {round(50 * ($x1 + $x2)) / 100.0}] [expr {round(50 * ($y1 + $y2)) / 100.0}]]
}

# SHAPES
# Corners are rounded to the 5 nm grid, which sums of floats may miss.
proc rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [format %.3f [expr {round([set $name] * 200) / 200.0}]]
    }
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
# Device from the kit's generator. (x, y) is the lower left corner of its
# guard ring's centre line, or of a MIM's bottom plate.
proc device {name generator x y args} {
    set ::generator($name) $generator
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args
    select clear
}

# Single-finger transistor of the given type (nmos or pmos) in its own tap
# ring. The ring is drawn with Metal1 on its sides only (full_metal 0, no
# contacts on top and bottom), so both gate contacts can leave it on Metal1,
# which also gives them legal area. The generator's vias are left out because
# its Metal2 pads break M2.b on short devices.
proc transistor {name type x y w l} {
    device $name sg13_lv_$type $x $y w $w l $l nf 1 m 1 guard 1 \
        viasrc 0 viadrn 0 viagate 0 gtc 0 gbc 0 full_metal 0
    lassign [ring $name] x1 y1 x2 y2
    lassign [terminal $name G] gx gy
    lassign [terminal $name D] - centre
    set bottom [expr {2 * $centre - $gy}]
    rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] $y2
    rect metal1 [expr {$gx - 0.13}] $y1 [expr {$gx + 0.13}] [expr {$bottom + 0.08}]
}

# Transistors side by side from x, each given as {name type w l}, with their
# rings' bottoms at y, or their tops at y where align is top. A ring is w +
# 1.18 um high. Returns the x where the next device may start.
proc row {x y gap devices {align bottom}} {
    foreach device $devices {
        lassign $device name type w l
        set bottom [expr {$align eq "top" ? $y - $w - 1.18 : $y}]
        transistor $name $type $x $bottom $w $l
        lassign [ring $name] - - x2 -
        set x [expr {$x2 + $gap}]
    }
    return $x
}

# RINGS AND EXITS
# Centre lines of a generated device's guard ring, which lie 0.46 um inside
# the cell's bounding box for every ringed generator of the kit.
proc ring {inst} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 0.46}] [expr {$y1 + 0.46}] [expr {$x2 - 0.46}] [expr {$y2 - 0.46}]]
}

# Via2 landing at (x, y) for a Metal3 wire.
proc land {x y} {
    rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Metal3 exit of a terminal outside the device's ring, returned as {x y}.
# D leaves to the left and S to the right, G up or down as given, a resistor
# head through the nearer ring edge, a guard ring (B) on its left side.
proc outlet {inst label {side up}} {
    lassign [ring $inst] x1 y1 x2 y2
    lassign [terminal $inst $label] x y
    if {$label in {D S}} {
        # A bar on the ring side of the via gives the pad its legal area, clear
        # of the gate contacts, which reach close to the via on narrow devices.
        set sign [expr {$label eq "D" ? 1 : -1}]
        rect metal1 [expr {$x - $sign * 0.25}] [expr {$y - 0.2}] [expr {$x - $sign * 0.055}] [expr {$y + 0.2}]
        rect via1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        set ex [expr {$label eq "D" ? $x1 - 0.6 : $x2 + 0.6}]
        set ey $y
    } elseif {$label eq "G"} {
        lassign [terminal $inst D] - centre
        if {$side eq "up"} {
            set edge [expr {$y2 + 0.25}]
            set ey [expr {$y2 + 0.6}]
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $edge
        } else {
            set edge [expr {$y1 - 0.25}]
            set ey [expr {$y1 - 0.6}]
            rect metal1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {2 * $centre - $y}]
        }
        set ex $x
        via via1 $x $edge
        set y $edge
    } elseif {$label eq "R1"} {
        set ex $x
        set ey [expr {$y2 + 0.6}]
    } elseif {$label eq "R2"} {
        set ex $x
        set ey [expr {$y1 - 0.6}]
    } elseif {$label eq "B"} {
        lassign [ring_via $inst $side] x y
        set ex $x
        set ey [expr {$side eq "down" ? $y1 - 0.6 : $y2 + 0.6}]
    } else {
        error "no exit for $inst/$label"
    }
    wire metal2 0.29 $x $y $ex $ey
    land $ex $ey
    return [list $ex $ey]
}

# Via1 on a guard ring's left side, towards the given side (up or down):
# 0.52 um off the centre of a transistor, clear of its D exit, and at the
# corner of a resistor. Returns its centre.
proc ring_via {inst side} {
    lassign [ring $inst] x1 y1 x2 y2
    if {[string match *mos $::generator($inst)]} {
        lassign [terminal $inst D] - centre
        set y [expr {$centre + ($side eq "down" ? -0.52 : 0.52)}]
    } else {
        set y [expr {$side eq "down" ? $y1 : $y2}]
    }
    via via1 $x1 $y
    return [list $x1 $y]
}

# Guard ring to a Metal2 rail at height rail.
proc tie {inst rail} {
    lassign [ring $inst] x1 y1 x2 y2
    lassign [ring_via $inst [expr {$rail < $y1 ? "down" : "up"}]] x y
    wire metal2 0.29 $x $y $x $rail
}

# MIM exits: the top plate through a TopMetal1 strap to the left, the bottom
# plate through a Metal5 tab to the right, each down to a Metal3 landing 1.2 um
# outside the plate. Returns {top_x top_y bottom_x bottom_y}.
proc mim_exits {inst} {
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set y [expr {round(50 * ($y1 + $y2)) / 100.0}]
    set left [expr {$x1 - 1.2}]
    set right [expr {$x2 + 1.2}]
    rect metal6 [expr {$left - 0.82}] [expr {$y - 0.82}] [expr {$x1 + 2.0}] [expr {$y + 0.82}]
    rect metal5 [expr {$left - 0.5}] [expr {$y - 0.5}] [expr {$left + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$left - 0.31}] [expr {$y - 0.31}] [expr {$left + 0.31}] [expr {$y + 0.31}]
    stack [expr {$left}] [expr {$y - 1.2}]
    rect metal5 [expr {$left - 0.5}] [expr {$y - 1.5}] [expr {$left + 0.5}] [expr {$y}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 0.5}] [expr {$right + 0.5}] [expr {$y + 0.5}]
    stack $right $y
    return [list $left [expr {$y - 1.2}] $right $y]
}

# Via3 and via4 on one spot, from Metal3 up to Metal5, with a Metal4 pad of
# legal area.
proc stack {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    via via4 $x $y
}

# Metal3 from an exit to a Metal2 track at height track.
proc drop {point track} {
    lassign $point x y
    wire metal3 0.3 $x $y $x $track
    land $x $track
}

# CHANNELS
# A net runs on one Metal2 track per channel, at a height given by the block.
# Each point hooked to it drops on Metal3 to the track, which spans them all.
proc hook {channel net point} {
    lappend ::hooks($channel,$net) $point
}

proc track {y x1 x2} {
    rect metal2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc channel {channel tracks} {
    foreach {net y} $tracks {
        if {![info exists ::hooks($channel,$net)]} continue
        set xs {}
        foreach point $::hooks($channel,$net) {
            drop $point $y
            lappend xs [lindex $point 0]
        }
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# Heights of the tracks of a channel, bottom first, from y at the given pitch.
# A "-" leaves a track empty, which spaces its neighbours apart.
proc tracks {y nets {pitch 0.6}} {
    set result {}
    foreach net $nets {
        if {$net ne "-"} { lappend result $net $y }
        set y [expr {$y + $pitch}]
    }
    return $result
}

# Metal2 between two resistor heads.
proc link {inst1 label1 inst2 label2} {
    lassign [terminal $inst1 $label1] x1 y1
    lassign [terminal $inst2 $label2] x2 y2
    wire metal2 0.36 $x1 $y1 $x2 $y2
}

# Resistor of count rhigh units in a row from x at the given pitch, in series
# head to head. The string starts at the foot (R2) of unit 0; returns the
# names of its first and last units and the label where it ends.
proc series {prefix count x y pitch args} {
    for {set i 0} {$i < $count} {incr i} {
        device $prefix$i rhigh [expr {$x + $i * $pitch}] $y {*}$args m 1 nx 1 bar 0
        if {$i > 0} {
            set label [expr {$i % 2 ? "R1" : "R2"}]
            link $prefix[expr {$i - 1}] $label $prefix$i $label
        }
    }
    return [list ${prefix}0 $prefix[expr {$count - 1}] [expr {$count % 2 ? "R1" : "R2"}]]
}
