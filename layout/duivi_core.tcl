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
# ota_main, atten and ota_aux stand in one row on a common VSS rail, and
# mirror_out stands upside down on ota_aux, the two sharing one VDD rail.
# ota_main, ota_aux and mirror_out are mirrored left to right, so that the
# ports of every block face atten, whose ports gather FB, A and NM.
set gap 6.0

begin duivi_core

# Cell at (x, y), then turned by the given Magic commands (upsidedown,
# sideways), which keep the lower left corner of its bounds in place.
proc place {inst cell x y {turns {}}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    select cell $inst
    foreach turn $turns { $turn }
    set bounds [box values]
    select clear
    return $bounds
}

lassign [place xmain ota_main 0 0 sideways] - - main_right main_top
set atten_x [expr {$main_right + $gap}]
lassign [place xatten atten $atten_x 0] - - atten_right atten_top
set aux_x [expr {$atten_right + $gap}]
lassign [place xaux ota_aux $aux_x 0 sideways] - - aux_right aux_top
lassign [place xmirror mirror_out $aux_x [expr {$aux_top - 2.0}] {upsidedown sideways}] - - mirror_right mirror_top
set width $aux_right
set height [expr {max($main_top, $atten_top, $mirror_top)}]

# CHANNELS
# Below the row, FB, A and NM run on Metal4 with 3 um between them and away
# from the enables, because every fF on A or FB costs phase margin.
set lower {FB -3.5 A -3.5 NM -6.5 ENA -9.5 ENA_B -10.5}
set bottom -12.5
set upper [list ENA [expr {$height + 3}] ENA_B [expr {$height + 4}]]
set vdd_y [expr {$height + 7}]
set top [expr {$vdd_y + 4}]

# Metal3 between two heights at x, with via3 where a Metal4 track is met.
proc column {x y1 y2 args} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    foreach y $args { via via3 $x $y }
}

# Pin of 0.5 um square from height y up, flush with the cell's edge.
proc edge_pin {name layer x y} {
    rect $layer [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.5}]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

proc top_pin {name x y} {
    column $x $y $::top
    edge_pin $name metal3 $x [expr {$::top - 0.35}]
}

proc bottom_pin {name x y} {
    column $x $y $::bottom
    edge_pin $name metal3 $x [expr {$::bottom - 0.15}]
}

# WIRING OF SPICE/DUIVI_CORE.SP
# Block pin, the net at the top level, and where it goes: a pin at the top or
# bottom edge, or a Metal4 track of the upper or lower channel.
set wiring {
    xmain INP FB lower  xmain INN VIN top  xmain OUT GX top  xmain IB IBM top
    xmain ENA ENA both  xmain ENA_B ENA_B both
    xmirror G G top  xmirror IOUT IOUT top  xmirror PRE PRE top
    xmirror ENA ENA upper  xmirror ENA_B ENA_B upper  xmirror VBC VBC top
    xmirror VCLR VCLR top  xmirror IPRE IPRE top
    xaux INP A lower  xaux INN NM lower  xaux OUT FBX bottom  xaux IB IBA bottom
    xaux ENA ENA lower  xaux ENA_B ENA_B lower
    xatten A A lower  xatten FB FB lower  xatten NM NM lower  xatten RNG RNG bottom
    xatten RNG_B RNG_B bottom  xatten ENA ENA lower
}
set reach {}
foreach {inst pin net route} $wiring {
    lassign [terminal $inst $pin] px py
    switch $route {
        top { top_pin $net $px $py }
        bottom { bottom_pin $net $px $py }
        upper - lower {
            set y [dict get [set $route] $net]
            column $px $py $y $y
            dict lappend reach $route,$net $px
        }
        both {
            # ota_main's trunk continues from its port at the top down
            # through the cell to the lower channel.
            set y1 [dict get $lower $net]
            set y2 [dict get $upper $net]
            column $px $y1 $y2 $y1 $y2
            dict lappend reach lower,$net $px
            dict lappend reach upper,$net $px
        }
    }
}

dict for {key xs} $reach {
    lassign [split $key ,] side net
    set y [dict get [set $side] $net]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
}

# Core pins of the enables and of FB, under the blocks that use them
foreach net {ENA ENA_B} {
    lassign [terminal xmain $net] px -
    bottom_pin $net $px [dict get $lower $net]
}
lassign [terminal xatten FB] px -
bottom_pin FB $px [dict get $lower FB]

# NODE A
# mirror_out's A column and ota_aux's INP column are carried on Metal3 into
# the empty strip above ota_aux's upper row and joined there on Metal4.
set jog [expr {$aux_top - 6.0}]
lassign [terminal xmirror A] mirror_a mirror_port
lassign [terminal xaux INP] aux_a -
column $mirror_a $mirror_port $jog $jog
column $aux_a [dict get $lower A] $jog $jog
rect metal4 [expr {min($mirror_a, $aux_a) - 0.2}] [expr {$jog - 0.2}] [expr {max($mirror_a, $aux_a) + 0.2}] [expr {$jog + 0.2}]

# SUPPLIES
# VSS: a Metal2 strap along the rails of the row, which mirror_out's rail
# reaches through the gap left of ota_aux, and a pin at the bottom edge.
# VDD: a Metal4 strap above the upper channel, fed from every VDD rail.
rect metal2 0 0 $width 2
lassign [terminal xmirror VSS] - mirror_vss
set x [expr {$aux_x - 5.0}]
rect metal2 $x [expr {$mirror_vss - 1}] $aux_x [expr {$mirror_vss + 1}]
via via2 $x $mirror_vss
via via2 $x 1
column $x $mirror_vss 1
set x [expr {$aux_x - 2.5}]
via via2 $x 1
bottom_pin VSS $x 1

rect metal4 0 [expr {$vdd_y - 2}] $width [expr {$vdd_y + 2}]
edge_pin VDD metal4 0.25 [expr {$vdd_y - 0.25}]
# ota_main's own VDD trunk on Metal3 reaches its rail 3 um inside its edge.
lassign [terminal xmain VDD] - rail
column [expr {$main_right - 3.0}] $rail $vdd_y $vdd_y
lassign [terminal xatten VDD] - rail
foreach x [list [expr {$atten_x + 1.0}] [expr {$atten_x + 1.6}]] {
    via via2 $x $rail
    column $x $rail $vdd_y $vdd_y
}
# The rail shared by ota_aux and mirror_out is open to the top beyond the
# right end of mirror_out.
lassign [terminal xaux VDD] - rail
foreach x [list [expr {$mirror_right + 3.0}] [expr {$mirror_right + 3.6}]] {
    via via2 $x $rail
    column $x $rail $vdd_y $vdd_y
}

select top cell
save duivi_core
gds write duivi_core
