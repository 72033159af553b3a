source [file join [file dirname [info script]] draw.tcl]

# SIZES
set unit {w 1.4 l 121}                  ;# rhigh unit of R1, R2 and RS
set switch {2 0.13}                      ;# w l, MSW1 and MSW2 are four of these each (8u ng=4)
set pass {0.5 0.5}                       ;# w l, MNW, MPW, MNN, MPN
set cf 9.3

# Units from left to right, a dummy at each end. R1 and R2 have eight units
# and RS four, mirrored about the centre so each string has its centroid there.
set half {R1 R2 RS R1 R2 R1 R2 RS R1 R2}
set order [concat DUM $half [lreverse $half] DUM]

begin atten

# RESISTOR ARRAY
set pitch 3.4
set array_y 24.0
set left 2.0
set strings {R1 {} R2 {} RS {}}
for {set i 0} {$i < [llength $order]} {incr i} {
    set kind [lindex $order $i]
    set name U$i
    device $name rhigh [expr {$left + $i * $pitch}] $array_y {*}$unit m 1 nx 1 bar 0
    dict lappend strings $kind $name
}
lassign [ring U0] - - - array_top
set right [expr {$left + [llength $order] * $pitch}]

# CHANNELS
# Channel M takes the switches from below, channel R the resistor feet from
# above. The top channel links the heads of the strings.
# Empty tracks (-) keep FB, A and NM away from their neighbours.
set channel_m [tracks 8.4 {FOOT RNG_B SW_MID ENA X - NM - RNG VDD - FB}]
set channel_r [tracks 15.6 {- VSS - A - FOOT X - FB - LINK_RS LINK_R2 LINK_R1}]
set channel_t [tracks [expr {$array_top + 1.2}] {LINK_R1 LINK_R2 LINK_RS}]
set height [expr {[lindex $channel_t end] + 3.2}]

# SERIES STRINGS
# Each string starts at the foot of its first unit and alternates between
# head links above and foot links below. Links of one string share a track.
# R1 and RS run from the right, so that FB and A start next to the columns.
set ends {R1 {FB X} R2 {X FOOT} RS {A VSS}}
foreach kind {R1 R2 RS} {
    set units [dict get $strings $kind]
    if {$kind in {R1 RS}} { set units [lreverse $units] }
    lassign [dict get $ends $kind] first last
    hook R $first [outlet [lindex $units 0] R2]
    for {set k 1} {$k < [llength $units]} {incr k} {
        set a [lindex $units [expr {$k - 1}]]
        set b [lindex $units $k]
        set net LINK_${kind}_$k
        if {$k % 2} {
            dict set channel_t $net [dict get $channel_t LINK_$kind]
            hook T $net [outlet $a R1]
            hook T $net [outlet $b R1]
        } else {
            dict set channel_r $net [dict get $channel_r LINK_$kind]
            hook R $net [outlet $a R2]
            hook R $net [outlet $b R2]
        }
    }
    hook R $last [outlet [lindex $units end] R2]
}
foreach name [dict get $strings DUM] {
    hook R VSS [outlet $name R1]
    hook R VSS [outlet $name R2]
}
foreach unit [concat {*}[dict values $strings]] {
    hook R VSS [outlet $unit B down]
}

# SWITCHES
set x 2.0
set y 4.0
foreach {name type size} [list \
    MSW2A nmos $switch MSW2B nmos $switch MSW2C nmos $switch MSW2D nmos $switch \
    MSW1A nmos $switch MSW1B nmos $switch MSW1C nmos $switch MSW1D nmos $switch \
    MNW nmos $pass MNN nmos $pass MPW pmos $pass MPN pmos $pass] {
    if {$type eq "pmos"} { set x [expr {$x + 1.0}] }
    transistor $name $type $x $y {*}$size
    lassign [ring $name] - - x2 -
    set x [expr {$x2 + 2.0}]
    if {$type eq "pmos"} { set x [expr {$x + 1.0}] }
}
foreach {name d g s} {
    MSW2A SW_MID ENA VSS  MSW2B SW_MID ENA VSS  MSW2C SW_MID ENA VSS  MSW2D SW_MID ENA VSS
    MSW1A FOOT RNG_B SW_MID  MSW1B FOOT RNG_B SW_MID  MSW1C FOOT RNG_B SW_MID  MSW1D FOOT RNG_B SW_MID
    MNW X RNG_B NM  MNN FB RNG NM  MPW NM RNG X  MPN NM RNG_B FB} {
    foreach label {D G S} net [list $d $g $s] {
        set point [outlet $name $label up]
        if {$net eq "VSS"} {
            drop $point 1
        } else {
            hook M $net $point
        }
    }
}
foreach name {MSW2A MSW2B MSW2C MSW2D MSW1A MSW1B MSW1C MSW1D MNW MNN} { tie $name 1 }
foreach name {MPW MPN} { hook M VDD [outlet $name B up] }

# CF
set cap_x [expr {$right + 14.0}]
device CF cap_cmim $cap_x 24.0 w $cf l $cf
lassign [mim_exits CF] top_x top_y bottom_x bottom_y
hook R FB [list $top_x $top_y]
hook R X [list $bottom_x $bottom_y]
set width [expr {$bottom_x + 3.0}]

# JOINS AND PORTS
# One Metal3 column per net between its tracks, its port and its rail.
set column [expr {$right + 1.0}]
set port_y 3.0
foreach {net m r port} {
    FB 1 1 1  X 1 1 0  FOOT 1 1 0  A 0 1 1  NM 1 0 1
    RNG 1 0 1  RNG_B 1 0 1  ENA 1 0 1  VSS 0 1 0  VDD 1 0 0} {
    set channel [expr {$m ? "M" : "R"}]
    if {$m && $r} {
        hook M $net [list $column [dict get $channel_r $net]]
        hook R $net [list $column [dict get $channel_r $net]]
    }
    if {$port} {
        hook $channel $net [list $column $port_y]
        land $column $port_y
        pin $net metal2 $column $port_y
    }
    if {$net eq "VSS"} {
        hook R VSS [list $column 1]
        land $column 1
    }
    if {$net eq "VDD"} {
        hook M VDD [list $column [expr {$height - 1}]]
        land $column [expr {$height - 1}]
    }
    set column [expr {$column + 0.8}]
}

channel M $channel_m
channel R $channel_r
channel T $channel_t

# RAILS
rect metal2 0 0 $width 2
rect metal2 0 [expr {$height - 2}] $width $height
pin VSS metal2 1 1
pin VDD metal2 1 [expr {$height - 1}]

select top cell
save atten
gds write atten
