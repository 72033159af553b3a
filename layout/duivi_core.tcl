# BLOCKS
# The block scripts' own GDS writes are muted here. Magic drops the pSD over
# an rhigh body when a generated cell is written a second time in a session,
# and the block GDS files in build/layout keep their post-processed form.
set here [file dirname [info script]]
rename gds magic_gds
proc gds {args} {
    if {[lindex $args 0] ne "write"} { magic_gds {*}$args }
}
foreach block {ota_main ota_aux atten mirror_out} {
    source [file join $here $block.tcl]
}
rename gds {}
rename magic_gds gds
source [file join $here draw.tcl]

# FLOORPLAN
# The blocks stand in one row on a common VSS rail. Ports of ota_aux, atten
# and mirror_out face down into the lower channel, those of ota_main up into
# the upper channel. Metal4 runs along the channels and Metal3 across them.
# Three risers in the gap right of ota_main join the two channels.
set gap 10.0
set blocks {xmain ota_main xaux ota_aux xatten atten xmirror mirror_out}
set lower {FB -3 ENA -4 ENA_B -5 A -6 NM -7}
set bottom -9.0

begin duivi_core
set x 0.0
set height 0.0
foreach {inst cell} $blocks {
    box ${x}um 0 ${x}um 0
    getcell $cell
    identify $inst
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select clear
    set origin($inst) $x1
    set height [expr {max($height, $y2)}]
    set x [expr {$x2 + $gap}]
}
set width [expr {$x - $gap}]
set upper [list FB [expr {$height + 4}] ENA [expr {$height + 5}] ENA_B [expr {$height + 6}]]
set vdd_y [expr {$height + 10}]
set top [expr {$vdd_y + 4}]

# Metal3 between two heights at x, with via3 where a Metal4 track is met.
proc column {x y1 y2 args} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    foreach y $args { via via3 $x $y }
}

proc edge_pin {name layer x y} {
    rect $layer [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.5}]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# WIRING OF SPICE/DUIVI_CORE.SP
# Block pin, the net at the top level, and whether the net has a top port.
set wiring {
    xmain INP FB 0  xmain INN VIN 1  xmain OUT GX 1  xmain IB IBM 1
    xmain ENA ENA 0  xmain ENA_B ENA_B 0
    xmirror G G 1  xmirror A A 0  xmirror IOUT IOUT 1  xmirror PRE PRE 1
    xmirror ENA ENA 0  xmirror ENA_B ENA_B 0  xmirror VBC VBC 1
    xmirror VCLR VCLR 1  xmirror IPRE IPRE 1
    xaux INP A 0  xaux INN NM 0  xaux OUT FB 0  xaux IB IBA 1
    xaux ENA ENA 0  xaux ENA_B ENA_B 0
    xatten A A 0  xatten FB FB 0  xatten NM NM 0  xatten RNG RNG 1
    xatten RNG_B RNG_B 1  xatten ENA ENA 0
}
set reach {}
foreach {inst pin net port} $wiring {
    lassign [terminal $inst $pin] px py
    if {$inst eq "xmain"} {
        if {$port} {
            column $px $py $top
            edge_pin $net metal3 $px [expr {$top - 0.5}]
        } else {
            column $px $py [dict get $upper $net] [dict get $upper $net]
            dict lappend reach upper,$net $px
        }
    } else {
        if {$port} {
            column $px $py $bottom
            edge_pin $net metal3 $px $bottom
        } else {
            column $px $py [dict get $lower $net] [dict get $lower $net]
            dict lappend reach lower,$net $px
        }
    }
}

# RISERS AND TOP PORTS OF SHARED NETS
set x [expr {$origin(xaux) - $gap + 2.0}]
foreach net {FB ENA ENA_B} {
    set y1 [dict get $lower $net]
    set y2 [dict get $upper $net]
    if {$net eq "FB"} {
        column $x $y1 $y2 $y1 $y2
    } else {
        column $x $bottom $y2 $y1 $y2
        edge_pin $net metal3 $x $bottom
    }
    dict lappend reach lower,$net $x
    dict lappend reach upper,$net $x
    set x [expr {$x + 2.0}]
}
dict for {key xs} $reach {
    lassign [split $key ,] side net
    set y [dict get [set $side] $net]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# SUPPLIES
# VSS: one Metal2 strap along the blocks' rails, out to a pin at the bottom.
# VDD: a Metal4 strap above the upper channel, fed from each block's rail.
rect metal2 0 0 $width 2
set x [expr {$origin(xaux) - $gap + 8.0}]
via via2 $x 1
column $x 1 $bottom
edge_pin VSS metal3 $x $bottom

rect metal4 0 [expr {$vdd_y - 2}] $width [expr {$vdd_y + 2}]
edge_pin VDD metal4 0.25 [expr {$vdd_y - 0.25}]
foreach {inst cell} $blocks {
    lassign [terminal $inst VDD] - rail
    if {$inst eq "xmain"} {
        # ota_main's own VDD trunk on Metal3 reaches its rail at x = 3 um.
        column [expr {$origin($inst) + 3.0}] $rail $vdd_y $vdd_y
        continue
    }
    foreach offset {1.0 1.6} {
        set x [expr {$origin($inst) + $offset}]
        via via2 $x $rail
        column $x $rail $vdd_y $vdd_y
    }
}

select top cell
save duivi_core
gds write duivi_core
