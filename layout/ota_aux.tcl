source [file join [file dirname [info script]] draw.tcl]

# SIZES
# w l of each transistor. MP1 and MP2 (12u/1.5u, ng=2) are two 6u fingers
# each, drawn ABBA between two dummies.
set sizes {
    MNB  {1.43 10}  MNR  {0.43 10}  MNK1 {0.3 3}   MNK2 {0.25 10}
    MNF  {3 10}     MNC  {1 1}      MNO  {2.8 4}   MND  {0.5 0.13}
    MPB  {0.25 2}   MPC  {0.5 4}    MPT  {1.5 2}   MP   {6 1.5}
    MPL  {1 2}      MPO  {1 0.5}    MPD  {0.5 0.13}
}

# rhigh strings: units, w, unit l. The unit counts keep every unit near 55 um;
# RKX, the kick resistor, is one short unit.
set strings {
    RB  {7 0.5 58}
    RR  {26 0.5 52}
    RF1 {7 1 57.57}
    RF2 {7 1 57.57}
    RL1 {10 0.5 49}
    RL2 {10 0.5 49}
    RO  {2 0.5 42}
    RKX {1 0.5 10}
}
set cb 10
set cc 8
set cki 14.2

proc size {name} { dict get $::sizes $name }

begin ota_aux

# FLOORPLAN
# The rhigh strings stand at the left. nMOS feed channel N above them, pMOS
# channel P below them. The MIMs sit right of the joins, over the channels,
# CC first because F2 and OUT are the more sensitive nets. The kick CKI
# stands above CC, where the cell is empty, so that the core keeps its width.
# Tracks are 1.2 um apart, twice the usual pitch, to keep the coupling
# between the folding, mirror and output nodes down.
# The cascode drain D1 rises straight across channel N to its track at the
# bottom of channel P, because a join at the columns would add some 80 um to
# it. Its track is the lowest so that no drop from the pMOS row meets it.
set channel_n [tracks 9.4 {ENA IB SNB PB SNR VBC CAS_MID F1 SF1 F2 SF2 OUT SNO ENA_B SL1 SL2 VDD KX} 1.2]
set channel_p [tracks 31.0 {D1 PB VBC TAIL F1 INN F2 INP SL1 SL2 OUT ENA VSS VDD} 1.2]
set upper_y 48.0

# RESISTORS
# Each string starts at its foot. VSS ends go straight down to the rail.
set x 2.0
set ends {RB {VSS SNB} RR {VSS SNR} RF1 {VSS SF1} RF2 {VSS SF2} RL1 {VDD SL1} RL2 {VDD SL2} RO {VSS SNO} RKX {ENA KX}}
set top 0
foreach {name spec} $strings {
    lassign $spec count w l
    set pitch [expr {$w + 2.0}]
    lassign [series $name $count $x 4.0 $pitch w $w l $l] first last label
    for {set i 0} {$i < $count} {incr i} { tie $name$i 1 }
    lassign [dict get $ends $name] start end
    if {$start eq "VSS"} {
        lassign [terminal $first R2] fx fy
        wire metal2 0.36 $fx $fy $fx 1
    } else {
        hook N $start [outlet $first R2]
    }
    hook N $end [outlet $last $label]
    lassign [ring $last] - - x2 y2
    set top [expr {max($top, $y2)}]
    set x [expr {$x2 + 3.0}]
}
set height [expr {$top + 3.5}]
set vdd_rail [expr {$height - 1}]

# LOWER ROW
set devices {}
foreach {name kind} {
    MND1 MND  MNB MNB  MNR MNR  MNK2 MNK2  MNK1 MNK1  MND2 MND  MNF1 MNF
    MNC1 MNC  MNF2 MNF  MNO MNO  MND3 MND} {
    lappend devices [list $name nmos {*}[size $kind]]
}
set lower_end [row [expr {$x + 1.0}] 4.0 2.0 $devices]

# UPPER ROW
# O1, the gate of MPO, is the most sensitive node of the cell: each fF on it
# costs about 2 deg of the loop's phase margin. MNC2 therefore stands in the
# upper row beside MPO, 3 um clear of the pMOS wells, and O1 is joined on a
# short Metal2 strap just above the row. The input pair stands at the right
# end, next to the columns, so that INP (node A) and INN are short.
set devices {}
foreach {name kind} {
    MPD1 MPD  MPB MPB  MPC MPC  MPL1 MPL  MPD2 MPD  MPL2 MPL  MPD3 MPD  MPO MPO} {
    lappend devices [list $name pmos {*}[size $kind]]
}
set upper_end [row [expr {$x + 1.0}] $upper_y 2.0 $devices]
set upper_end [row [expr {$upper_end + 1.0}] $upper_y 2.0 [list [list MNC2 nmos {*}[size MNC]]]]
set devices {}
foreach {name kind} {
    MPT MPT  MPX1 MP  MP1A MP  MP2A MP  MP2B MP  MP1B MP  MPX2 MP} {
    lappend devices [list $name pmos {*}[size $kind]]
}
set upper_end [row [expr {$upper_end + 1.0}] $upper_y 2.0 $devices]
set strap_y [expr {$upper_y + 3.6}]

# TRANSISTOR TERMINALS
# d g s per transistor. nMOS sources on VSS go down to the rail.
set lower {
    MNB IB IB SNB  MNR PB IB SNR  MNK1 VBC VBC CAS_MID  MNK2 CAS_MID CAS_MID VSS
    MNF1 F1 IB SF1  MNF2 F2 IB SF2  MNC1 D1 VBC F1  MNO OUT IB SNO
    MND1 IB ENA_B VSS  MND2 VBC ENA_B VSS  MND3 OUT ENA_B VSS
}
foreach {name d g s} $lower {
    foreach label {D G S} net [list $d $g $s] {
        if {$net eq "VSS"} {
            drop [outlet $name $label down] 1
        } elseif {$net eq "D1"} {
            hook P $net [outlet $name $label up]
        } else {
            hook N $net [outlet $name $label up]
        }
    }
    tie $name 1
}

# The pMOS wells and VDD terminals join a VDD track of channel P.
set upper {
    MPB PB PB VDD  MPC VBC PB VDD  MPT TAIL PB VDD
    MP1A F1 INN TAIL  MP1B F1 INN TAIL  MP2A F2 INP TAIL  MP2B F2 INP TAIL
    MPX1 VDD VDD VDD  MPX2 VDD VDD VDD
    MPL1 D1 D1 SL1  MPL2 O1 D1 SL2  MPO OUT O1 VDD
    MPD1 PB ENA VDD  MPD2 D1 ENA VDD  MPD3 O1 ENA VDD  MNC2 O1 VBC F2
}
foreach {name d g s} $upper {
    foreach label {D G S} net [list $d $g $s] {
        if {$net eq "O1"} {
            hook T O1 [outlet $name $label up]
        } else {
            hook P $net [outlet $name $label down]
        }
    }
    hook P [expr {$name eq "MNC2" ? "VSS" : "VDD"}] [outlet $name B down]
}

# JOINS AND PORTS
# One Metal3 column per net between its tracks, its port and its rail.
set column [expr {max($upper_end, $lower_end) + 1.0}]
set port_y 3.0
foreach {net port} {
    INP 1  INN 1  OUT 1  IB 1  ENA 1  ENA_B 1
    PB 0  VBC 0  F1 0  F2 0  SL1 0  SL2 0  VSS 0  VDD 0} {
    set in_n [dict exists $channel_n $net]
    set in_p [dict exists $channel_p $net]
    set channel [expr {$in_n ? "N" : "P"}]
    if {$in_n && $in_p} {
        hook N $net [list $column [dict get $channel_p $net]]
        hook P $net [list $column [dict get $channel_p $net]]
    }
    if {$port} {
        hook $channel $net [list $column $port_y]
        land $column $port_y
        pin $net metal2 $column $port_y
    }
    if {$net eq "VSS"} {
        hook P VSS [list $column 1]
        land $column 1
    }
    if {$net eq "VDD"} {
        hook P VDD [list $column $vdd_rail]
        land $column $vdd_rail
    }
    set column [expr {$column + 0.8}]
}

# MIM
set x [expr {$column + 3.0}]
set mim_x $x
foreach {name size top_net bottom_net} [list CC $cc F2 OUT CB1 $cb SL1 VDD CB2 $cb SL2 VDD] {
    device $name cap_cmim $x 24.0 w $size l $size
    lassign [mim_exits $name] top_x top_y bottom_x bottom_y
    hook P $top_net [list $top_x $top_y]
    if {$bottom_net eq "VDD"} {
        drop [list $bottom_x $bottom_y] $vdd_rail
    } else {
        hook P $bottom_net [list $bottom_x $bottom_y]
    }
    set x [expr {$bottom_x + 3.5}]
}
set width [expr {$x}]

# CKI from KX to IB, 4 um above CC and 2 um right of it, so that its exits
# drop beside CC's. Both drop to channel N: KX to its track, which runs to
# RKX at the end of the resistor strings and is held to ENA by it, and IB
# past CB1 to the IB track. The long track is thus KX, not the gate line IB.
device CKI cap_cmim [expr {$mim_x + 2.0}] [expr {24.0 + $cc + 4.0}] w $cki l $cki
lassign [mim_exits CKI] top_x top_y bottom_x bottom_y
hook N KX [list $top_x $top_y]
hook N IB [list $bottom_x $bottom_y]

channel N $channel_n
channel P $channel_p
channel T [list O1 $strap_y]

# RAILS
rect metal2 0 0 $width 2
rect metal2 0 [expr {$height - 2}] $width $height
pin VSS metal2 1 1
pin VDD metal2 1 $vdd_rail

select top cell
save ota_aux
gds write ota_aux
