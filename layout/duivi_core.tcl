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
# Ports of ota_aux and atten face down into the lower channel, those of
# ota_main and mirror_out up into the upper channel. Metal4 runs along the
# channels and Metal3 across them. Risers left of atten join the channels.
set gap 10.0
set lower {FB -3 ENA -4 ENA_B -5 A -6 NM -7}
set bottom -9.0

begin duivi_core

proc place {inst cell x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $inst
    if {$flip} { upsidedown }
    select cell $inst
    set bounds [box values]
    select clear
    return $bounds
}

lassign [place xmain ota_main 0 0] - - main_right main_top
set atten_x [expr {$main_right + $gap}]
lassign [place xatten atten $atten_x 0] - - atten_right atten_top
set aux_x [expr {$atten_right + $gap}]
lassign [place xaux ota_aux $aux_x 0] - - aux_right aux_top
lassign [place xmirror mirror_out $aux_x [expr {$aux_top - 2.0}] 1] - - mirror_right mirror_top
set width $aux_right
set height [expr {max($main_top, $atten_top, $mirror_top)}]
set upper [list FB [expr {$height + 4}] ENA [expr {$height + 5}] ENA_B [expr {$height + 6}] A [expr {$height + 7}]]
set vdd_y [expr {$height + 11}]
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

# WIRING OF SPICE/DUIVI_CORE.SP
# Block pin, the net at the top level, and whether the net is a port of its
# own block alone, which then runs straight to the nearer edge.
set wiring {
    xmain INP FB 0  xmain INN VIN 1  xmain OUT GX 1  xmain IB IBM 1
    xmain ENA ENA 0  xmain ENA_B ENA_B 0
    xmirror G G 1  xmirror A A 0  xmirror IOUT IOUT 1  xmirror PRE PRE 1
    xmirror ENA ENA 0  xmirror ENA_B ENA_B 0  xmirror VBC VBC 1
    xmirror VCLR VCLR 1  xmirror IPRE IPRE 1
    xaux INP A 0  xaux INN NM 0  xaux OUT FBX 1  xaux IB IBA 1
    xaux ENA ENA 0  xaux ENA_B ENA_B 0
    xatten A A 0  xatten FB FB 0  xatten NM NM 0  xatten RNG RNG 1
    xatten RNG_B RNG_B 1  xatten ENA ENA 0
}
set reach {}
foreach {inst pin net port} $wiring {
    lassign [terminal $inst $pin] px py
    set up [expr {$inst in {xmain xmirror}}]
    if {$port} {
        if {$up} {
            column $px $py $top
            edge_pin $net metal3 $px [expr {$top - 0.35}]
        } else {
            column $px $py $bottom
            edge_pin $net metal3 $px [expr {$bottom - 0.15}]
        }
    } else {
        set side [expr {$up ? "upper" : "lower"}]
        set y [dict get [set $side] $net]
        column $px $py $y $y
        dict lappend reach $side,$net $px
    }
}

# RISERS
# ENA, ENA_B and FB continue down to their ports at the bottom edge.
set x [expr {$main_right + 1.5}]
foreach net {FB ENA ENA_B A} {
    set y1 [dict get $lower $net]
    set y2 [dict get $upper $net]
    if {$net in {ENA ENA_B FB}} {
        column $x $bottom $y2 $y1 $y2
        edge_pin $net metal3 $x [expr {$bottom - 0.15}]
    } else {
        column $x $y1 $y2 $y1 $y2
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
column $x 1 $bottom
edge_pin VSS metal3 $x [expr {$bottom - 0.15}]

rect metal4 0 [expr {$vdd_y - 2}] $width [expr {$vdd_y + 2}]
edge_pin VDD metal4 0.25 [expr {$vdd_y - 0.25}]
# ota_main's own VDD trunk on Metal3 reaches its rail at x = 3 um.
lassign [terminal xmain VDD] - rail
column 3.0 $rail $vdd_y $vdd_y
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
