source [file join [file dirname [info script]] draw.tcl]

# SIZES
# w l of each transistor. T1, T2, T1C and T2C are drawn as two halves each for
# the common-centroid rows, and MTR as four quarters to keep the row low.
set sizes {
    T    {3.5 7}
    TC   {7 3}
    MTR  {5.5 3.5}
    MBC  {0.3 30}  MBCS {0.5 0.13} MBCD {0.5 0.13} MBCK {1 0.13}
    MTCL {1 17}    MCL  {2 0.5}    MCLD {0.5 0.5}
    MPS  {4 0.5}   MPSP {2 0.5}
    MPN  {1 0.13}  MPP  {1 0.13}   MZN  {1 0.13}  MZP {1 0.13}
    MIP  {0.5 0.13} MIN {0.3 0.13}
    MPD  {0.3 0.13} MPDR {0.3 20}
}
set rzg {w 0.8 l 41}                    ;# five units in series for 205u
set cx 4
set cg 18.3                             ;# one unit, across T1 from GZ to A

proc size {name} { dict get $::sizes $name }

begin mirror_out

# FLOORPLAN
# Lower row (nMOS and the long pMOS) feeds channel N above it, the upper row
# of pMOS feeds channel P below it. RZG stands at the left, the MIMs at the
# right over the channels.
# Tracks are 1.2 um apart, twice the usual pitch, to keep the coupling
# between G, A and the cascode nodes down.
set channel_n [tracks 10.4 {VBC VDD VCLR G ENA_B VRS PRE IPRE VR GZ PRE_B VBCD PDR VSS} 1.2]
set channel_p [tracks 27.2 {N1 N2 G VBC A IOUT VR ENA_B VBCD VRS PRE_B GZ PRE PDR ENA VCLR} 1.2]
set upper_top 54.6
set height [expr {$upper_top + 3.0}]
set vdd_rail [expr {$height - 1}]

# RZG
set left 2.0
for {set i 0} {$i < 5} {incr i} {
    device RZG$i rhigh [expr {$left + $i * 3.4}] 4.0 {*}$rzg m 1 nx 1 bar 0
    tie RZG$i 1
}
hook N G [outlet RZG0 R2]
for {set i 1} {$i < 5} {incr i} {
    if {$i % 2} {
        link RZG[expr {$i - 1}] R1 RZG$i R1
    } else {
        link RZG[expr {$i - 1}] R2 RZG$i R2
    }
}
hook N GZ [outlet RZG4 R1]

# UPPER ROW
set devices {}
# The mirror stands at the right end, next to the columns, so that A and IOUT
# are short.
foreach name {MTR1 MTR2 MTR3 MTR4} { lappend devices [list $name pmos {*}[size MTR]] }
foreach name {MBCS MBCD MPSP MPP MZP MIP MPD} { lappend devices [list $name pmos {*}[size $name]] }
foreach name {TD1 T1A T2A T2B T1B TD2} { lappend devices [list $name pmos {*}[size T]] }
foreach name {TCD1 T1CA T2CA T2CB T1CB TCD2} { lappend devices [list $name pmos {*}[size TC]] }
set upper_end [row 24.0 $upper_top 2.0 $devices top]

# LOWER ROW
set devices {}
foreach name {MBCK MCL MCLD MPS MPN MZN MIN} { lappend devices [list $name nmos {*}[size $name]] }
foreach name {MBC MTCL MPDR} { lappend devices [list $name pmos {*}[size $name]] }
set lower_end [row 24.0 4.0 3.0 $devices]

# TRANSISTOR TERMINALS
# d g s per transistor. VDD and VSS go straight to the rail beside the row;
# others drop into the row's channel.
set upper {
    T1A N1 G VDD  T1B N1 G VDD  T2A N2 G VDD  T2B N2 G VDD
    T1CA A VBC N1  T1CB A VBC N1  T2CA IOUT VBC N2  T2CB IOUT VBC N2
    MTR1 VR VR VDD  MTR2 VR VR VDD  MTR3 VR VR VDD  MTR4 VR VR VDD
    MBCS VBC ENA_B VBCD  MBCD VBC ENA VBC  MPSP VRS PRE_B VR  MPP VR PRE_B G  MZP GZ PRE_B G
    MIP PRE_B PRE VDD  MPD PDR ENA VDD
    TD1 VDD VDD VDD  TD2 VDD VDD VDD  TCD1 VDD VDD VDD  TCD2 VDD VDD VDD
}
foreach {name d g s} $upper {
    foreach label {D G S} net [list $d $g $s] {
        if {$net eq "VDD"} {
            drop [outlet $name $label up] $vdd_rail
        } else {
            hook P $net [outlet $name $label down]
        }
    }
    tie $name $vdd_rail
}

set lower {
    MBCK VBC VSS VSS  MCL VDD VCLR G  MCLD VCLR ENA_B VSS  MPS VRS PRE IPRE
    MPN G PRE VR  MZN G PRE GZ  MIN PRE_B PRE VSS
    MBC VBCD VBC VDD  MTCL VCLR G VDD  MPDR GZ VSS PDR
}
foreach {name d g s} $lower {
    set type [expr {$name in {MBC MTCL MPDR} ? "pmos" : "nmos"}]
    foreach label {D G S} net [list $d $g $s] {
        if {$net eq "VSS" && $type eq "nmos"} {
            drop [outlet $name $label down] 1
        } else {
            hook N $net [outlet $name $label up]
        }
    }
    if {$type eq "nmos"} {
        tie $name 1
    } else {
        hook N VDD [outlet $name B up]
    }
}

# JOINS AND PORTS
# One Metal3 column per net between its tracks, its port and its rail.
set column [expr {max($upper_end, $lower_end) + 1.0}]
set port_y 3.0
foreach {net port} {
    G 1  A 1  IOUT 1  PRE 1  ENA 1  ENA_B 1  VBC 1  VCLR 1  IPRE 1
    VRS 0  VR 0  GZ 0  PRE_B 0  VBCD 0  PDR 0  VSS 0  VDD 0} {
    set in_n [dict exists $channel_n $net]
    set in_p [dict exists $channel_p $net]
    set channel [expr {$in_n ? "N" : "P"}]
    if {$in_n && $in_p} {
        hook N $net [list $column [dict get $channel_p $net]]
        hook P $net [list $column [dict get $channel_p $net]]
    }
    if {$port} {
        # A leaves above channel P, towards the VDD rail, where ota_aux's
        # input meets it at the top level.
        set y [expr {$net eq "A" ? $vdd_rail - 5.0 : $port_y}]
        hook $channel $net [list $column $y]
        land $column $y
        pin $net metal2 $column $y
    }
    if {$net eq "VSS"} {
        hook N VSS [list $column 1]
        land $column 1
    }
    if {$net eq "VDD"} {
        hook N VDD [list $column $vdd_rail]
        land $column $vdd_rail
    }
    set column [expr {$column + 0.8}]
}

# MIM
# CG's top plate leaves on the column to its left for GZ, its bottom plate on
# the column to its right for A.
set x [expr {$column + 3.0}]
device CG cap_cmim $x 3.0 w $cg l $cg
lassign [mim_exits CG] top_x top_y bottom_x bottom_y
hook P GZ [list $top_x $top_y]
hook P A [list $bottom_x $bottom_y]
set x [expr {$bottom_x + 5.0}]
device CX cap_cmim $x 12.0 w $cx l $cx
lassign [mim_exits CX] top_x top_y bottom_x bottom_y
hook P VCLR [list $top_x $top_y]
drop [list $bottom_x $bottom_y] 1
set width [expr {$bottom_x + 3.0}]

channel N $channel_n
channel P $channel_p

# RAILS
rect metal2 0 0 $width 2
rect metal2 0 [expr {$height - 2}] $width $height
pin VSS metal2 1 1
pin VDD metal2 1 $vdd_rail

select top cell
save mirror_out
gds write mirror_out
