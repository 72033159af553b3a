source [file join [file dirname [info script]] draw.tcl]

namespace eval ota_main {

# DEVICES
# name, generator, w, l (um), then D G S B (MOS), R1 R2 B (rhigh) or C1 C2 (MIM)
variable devices {
    MB0A  nmos  2     8     {IB IB VSS VSS}
    MB0B  nmos  2     8     {IB IB VSS VSS}
    MB0C  nmos  2     8     {IB IB VSS VSS}
    MB0D  nmos  2     8     {IB IB VSS VSS}
    MB1   nmos  2     8     {VBP IB VSS VSS}
    MB2   pmos  0.5   8     {VBP VBP VDD VDD}
    MB3   nmos  2     8     {VBPC IB VSS VSS}
    MB4   pmos  1     32    {SB4 VBPC VDD VDD}
    MB5   pmos  0.5   8     {VBNC VBP VDD VDD}
    MB6   nmos  0.25  30    {VBNC VBNC VSS VSS}
    MB7   nmos  2     8     {VREF IB VSS VSS}
    MB8   pmos  1     40    {SB8 VREF VDD VDD}
    RKA   rhigh 1.4   28    {ENA KA VSS}
    RKB   rhigh 1.4   28    {ENA_B KB VSS}
    CKI   cmim  12.5  8     {KA IB}
    CKP   cmim  15.1  8     {KB VBP}
    CKN   cmim  15.1  8     {KA VBNC}
    CKO   cmim  12    8     {KB O1}
    CKC   cmim  16    8     {KB VBPC}
    CKR   cmim  20    8     {KB VREF}
    MT    pmos  0.75  8     {TP VBP VDD VDD}
    MP1   pmos  8     8     {NF1 INP TP VDD}
    MP2   pmos  8     8     {NF2 INN TP VDD}
    MSW   pmos  8     8     {NS VREF TP VDD}
    MN1   nmos  4     16    {PF1 INP TN VSS}
    MN2   nmos  4     16    {PF2 INN TN VSS}
    MS1   nmos  2     8     {NS NS VSS VSS}
    MS2   nmos  1.6   8     {TN NS VSS VSS}
    M3    pmos  8     8     {PF1 O1 VDD VDD}
    M4    pmos  8     8     {PF2 O1 VDD VDD}
    M5    pmos  4     4     {O1 VBPC PF1 VDD}
    M6    pmos  4     4     {OI VBPC PF2 VDD}
    M7    nmos  4     8     {O1 VBNC NF1 VSS}
    M8    nmos  4     8     {OI VBNC NF2 VSS}
    M9    nmos  5     8     {NF1 IB VSS VSS}
    M10   nmos  5     8     {NF2 IB VSS VSS}
    MTS   pmos  1     8     {TPS VBP VDD VDD}
    MPS1  pmos  4     1     {DD INP TPS TPS}
    MPS2  pmos  4     1     {DA INN TPS TPS}
    MSWS  pmos  4     1     {NSS VREF TPS TPS}
    MNS1  nmos  2     8     {FD INP TNS VSS}
    MNS2  nmos  2     8     {FU INN TNS VSS}
    MSS1  nmos  2     8     {NSS NSS VSS VSS}
    MSS2  nmos  2     8     {TNS NSS VSS VSS}
    MSS3  nmos  1     8     {PFS NSS VSS VSS}
    MFK   nmos  0.25  16    {PFS IB VSS VSS}
    MFS   pmos  0.5   2     {PFS PFS VDD VDD}
    MFU   pmos  1.2   2     {FU PFS VDD VDD}
    MFD   pmos  1.2   2     {FD PFS VDD VDD}
    MCFU  pmos  1     4     {DA VBPC FU VDD}
    MCFD  pmos  1     4     {DD VBPC FD VDD}
    MDA   nmos  1     2     {DA DA VSS VSS}
    MDA2  nmos  0.5   2     {PU DA VSS VSS}
    MDA3  nmos  2     2     {CD DA VSS VSS}
    MDD   nmos  1     2     {DD DD VSS VSS}
    MDD2  nmos  0.5   2     {PD DD VSS VSS}
    MDD3  nmos  2     2     {CU DD VSS VSS}
    MPU   pmos  1     1     {PU PU VDD VDD}
    MPU2  pmos  1     1     {CU PU VDD VDD}
    MPD   pmos  1     1     {PD PD VDD VDD}
    MPD2  pmos  1     1     {CD PD VDD VDD}
    MEU   nmos  0.25  8     {CU CU VSS VSS}
    MED   nmos  0.25  8     {CD CD VSS VSS}
    MSU   nmos  0.5   8     {PBU CU VSS VSS}
    MPBU  pmos  4     1     {PBU PBU VDD VDD}
    MPBK  pmos  0.5   15    {PBU VBP VDD VDD}
    MBU   pmos  4     1     {OI PBU VDD VDD}
    MSD   nmos  0.5   8     {OI CD VSS VSS}
    MON   nmos  1     0.13  {OUT ENA OI VSS}
    MOP   pmos  1     0.13  {OUT ENA_B OI VDD}
    MD1   pmos  0.5   0.13  {VBP ENA VDD VDD}
    MD4   nmos  0.5   0.13  {IB ENA_B VSS VSS}
    MD6   nmos  0.5   0.13  {NS ENA_B VSS VSS}
    MD8   nmos  0.5   0.13  {NSS ENA_B VSS VSS}
    MD9   nmos  0.5   0.13  {CU ENA_B VSS VSS}
    MD10  nmos  0.5   0.13  {CD ENA_B VSS VSS}
    MD5   nmos  0.5   0.13  {VBNC ENA_B VSS VSS}
    MS4   pmos  0.5   0.5   {VBPC ENA_B SB4 VDD}
    MS8   pmos  0.5   0.5   {VREF ENA_B SB8 VDD}
    MD11  pmos  0.5   0.13  {PFS ENA VDD VDD}
    MD12  pmos  0.5   0.13  {VBPC ENA VDD VDD}
    MD13  pmos  0.5   0.13  {VREF ENA VDD VDD}
    MD14  pmos  0.5   0.13  {O1 ENA VDD VDD}
}

# FLOORPLAN
# Rows from the bottom. NAME/2 is one of two parallel units of half width,
# so that a pair can be placed in common centroid (A B B A). Devices on the
# signal path stand at the left end of their rows, next to the trunks, and
# the bias devices further right.
variable rows {
    {M9 M10 MS1 MS2 MD6 MB0A MB0B MB0C MB0D MB1 MB3 MB7 MD4 MD5 MFK}
    {MN1/2 MN2/2 MN2/2 MN1/2 MNS1/2 MNS2/2 MNS2/2 MNS1/2 MB6}
    {M7 M8 MON MSD MSS1 MSS2 MSS3 MD8 MDA MDA2 MDA3 MDD MDD2 MDD3 MEU MED MSU MD9 MD10}
    {MBU MOP MTS MPS1/2 MPS2/2 MPS2/2 MPS1/2 MSWS MFS MFU MFD MCFU MCFD MPU MPU2 MPD MPD2 MPBU MD11}
    {MP1/2 MP2/2 MP2/2 MP1/2 MSW MT M3 M4 M5 M6 MD14 CKC CKR}
    {MB2 MB5 MD1 MB4 MS4 MD12 MB8 MS8 MD13 MPBK}
    {CKO RKA RKB CKI CKN CKP}
}

variable ports {INP INN OUT IB ENA ENA_B}

# Nets whose channel tracks have an empty track on either side, and whose
# trunks two, against coupling into the inputs and the folding and output
# nodes
variable spaced {INP INN OUT OI O1 NF1 NF2 PF1 PF2 PBU TN}

# ROUTING GRID
variable pitch 0.6        ;# tracks and stubs, Metal2 and Metal3 of 0.3 um
variable gap 1.0          ;# between device outlines in a row
variable well_gap 1.2     ;# each side of a bulk tap between wells of different bulk
variable rail 2.0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc entry_name {entry} {
    return [lindex [split $entry /] 0]
}

proc params {name} {
    variable devices
    set index [lsearch -exact $devices $name]
    return [lrange $devices [expr {$index + 1}] [expr {$index + 4}]]
}

proc bulk {name} {
    lassign [params $name] generator w l nets
    switch $generator {
        nmos - pmos {return [lindex $nets 3]}
        rhigh {return [lindex $nets 2]}
        default {return ""}
    }
}

# Nets of a row's channel
proc row_nets {row} {
    set nets {}
    foreach entry $row {
        set name [entry_name $entry]
        lassign [params $name] generator w l terminals
        switch $generator {
            nmos - pmos {set used [lrange $terminals 0 2]}
            rhigh {set used [lrange $terminals 0 1]}
            cmim {set used $terminals}
        }
        foreach net [concat $used [list [bulk $name]]] {
            if {$net ne "" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    return [lsort $nets]
}

proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Terminal stub, drawn once the tracks are known
proc stub {net x y} {
    variable stubs
    via via2 $x $y
    lappend stubs [list $net $x $y]
}

# DEVICES
# Drain and source stubs step sideways on Metal2 where the gate stub would
# sit closer than one pitch.
proc mos {name type w l x y nets} {
    variable pitch
    set short [expr {$l < 0.3}]
    set options {}
    if {$short} {set options {viagate 0 gtc 0 full_metal 0}}
    device $name sg13_lv_$type $x $y w $w l $l nf 1 m 1 guard 1 {*}$options
    lassign $nets drain gate source
    lassign [terminal $name D] dx dy
    lassign [terminal $name G] gx gy
    lassign [terminal $name S] sx sy
    set gyb [expr {2 * $dy - $gy}]

    # At L = 0.13 um the kit's gate pads sit 0.12 um from the drain and
    # source Metal2 (M2.b). The gate is drawn without vias and with an open
    # top side in its ring, and its Metal1 is taken up past the ring to a
    # via of our own.
    if {$short} {
        rect metal1 [expr {$gx - 0.13}] [expr {$gy - 0.08}] [expr {$gx + 0.13}] [expr {$gy + 0.8}]
        rect metal1 [expr {$gx - 0.3}] [expr {$gyb - 0.1}] [expr {$gx + 0.3}] [expr {$gyb + 0.08}]
        set gy [snap [expr {$gy + 0.75}]]
        via via1 $gx $gy
        rect metal2 [expr {$gx - 0.3}] [expr {$gy - 0.145}] [expr {$gx + 0.3}] [expr {$gy + 0.145}]
    } else {
        rect metal2 [expr {$gx - 0.145}] [expr {$gy - 0.145}] [expr {$gx + 0.145}] [expr {$gy + 0.4}]
        if {$l < 0.8} {
            rect metal2 [expr {$gx - 0.145}] [expr {$gyb - 0.4}] [expr {$gx + 0.145}] [expr {$gyb + 0.145}]
        }
    }

    # Pads of narrow devices grow away from the gate (M1.d, M2.d)
    if {$w < 0.3} {
        rect metal1 [expr {$dx - 0.24}] [expr {$dy - 0.17}] [expr {$dx + 0.02}] [expr {$dy + 0.17}]
        rect metal1 [expr {$sx - 0.02}] [expr {$sy - 0.17}] [expr {$sx + 0.24}] [expr {$sy + 0.17}]
        rect metal2 [expr {$dx - 0.45}] [expr {$dy - 0.145}] [expr {$dx + 0.1}] [expr {$dy + 0.145}]
        rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.145}] [expr {$sx + 0.45}] [expr {$sy + 0.145}]
        set dx [expr {$dx - 0.1}]
        set sx [expr {$sx + 0.1}]
    } else {
        rect metal2 [expr {$dx - 0.3}] [expr {$dy - 0.2}] [expr {$dx + 0.1}] [expr {$dy + 0.2}]
        rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.2}] [expr {$sx + 0.3}] [expr {$sy + 0.2}]
    }

    set dcol [snap [expr {min($dx, $gx - $pitch - 0.05)}]]
    set scol [snap [expr {max($sx, $gx + $pitch + 0.05)}]]
    if {$dcol < $dx} {
        rect metal2 [expr {$dcol - 0.145}] [expr {$dy - 0.145}] $dx [expr {$dy + 0.145}]
    }
    if {$scol > $sx} {
        rect metal2 $sx [expr {$sy - 0.145}] [expr {$scol + 0.145}] [expr {$sy + 0.145}]
    }
    stub $drain $dcol $dy
    stub $gate $gx $gy
    stub $source $scol $sy
}

# Turned to lie along the row
proc resistor {name w l x y nets} {
    device $name rhigh $x $y w $w l $l m 1 nx 1 bar 0
    select cell $name
    rotate 90
    select clear
    lassign $nets first second
    lassign [terminal $name R1] x1 y1
    lassign [terminal $name R2] x2 y2
    stub $first $x1 $y1
    stub $second $x2 $y2
}

# MIM plates are brought down to Metal3 outside the plates: the top plate
# through a TopMetal1 tab and TopVia1 on the left, the bottom plate through a
# Metal5 tab on the right. Metal4 is used only inside these via stacks.
proc capacitor {name w l x y nets} {
    variable stubs
    device $name cap_cmim $x $y w $w l $l
    lassign $nets top bottom
    set cx [expr {$x + ($w + 1.2) / 2.0}]
    set cy [snap [expr {$y + ($l + 1.2) / 2.0}]]
    set left [snap [expr {$cx - $w / 2.0 - 0.6}]]
    set right [snap [expr {$cx + $w / 2.0 + 0.6}]]

    # TOP PLATE
    set xv [snap [expr {$left - 1.1}]]
    rect metal6 [expr {$xv - 0.7}] [expr {$cy - 0.82}] [expr {$left + 1.4}] [expr {$cy + 0.82}]
    rect via5 [expr {$xv - 0.31}] [expr {$cy - 0.31}] [expr {$xv + 0.31}] [expr {$cy + 0.31}]
    rect metal5 [expr {$xv - 0.31}] [expr {$cy - 1.2}] [expr {$xv + 0.31}] [expr {$cy - 0.31}]
    via via4 $xv [expr {$cy - 0.9}]
    rect metal4 [expr {$xv - 0.145}] [expr {$cy - 1.645}] [expr {$xv + 0.145}] [expr {$cy - 0.755}]
    via via3 $xv [expr {$cy - 1.5}]
    lappend stubs [list $top $xv [expr {$cy - 1.5}]]

    # BOTTOM PLATE
    set xb [snap [expr {$right + 0.8}]]
    rect metal5 [expr {$right - 0.2}] [expr {$cy - 0.5}] [expr {$xb + 0.4}] [expr {$cy + 0.5}]
    via via4 $xb $cy
    rect metal4 [expr {$xb - 0.145}] [expr {$cy - 0.145}] [expr {$xb + 0.145}] [expr {$cy + 0.745}]
    via via3 $xb [expr {$cy + 0.6}]
    lappend stubs [list $bottom $xb [expr {$cy + 0.6}]]
}

# The tap rings of a group of devices with one bulk are joined by a Metal1
# bar along the row line, which rises to the channel at the group's left end.
proc bulk_tap {net x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.745}]
    stub $net $x [expr {$y + 0.6}]
}

# ROW PLACEMENT
# A device's origin is the lower left corner of its tap ring's centre line,
# so every ring's bottom side lies on the row line y. Returns the right end
# and the top of the row.
proc place_row {row x0 y} {
    variable gap
    variable well_gap
    set count [dict create]
    set cursor $x0
    set group ""
    set bar_start 0
    set bar_end 0
    set top $y
    foreach entry $row {
        set name [entry_name $entry]
        set parts [expr {[string match */* $entry] ? [lindex [split $entry /] 1] : 1}]
        lassign [params $name] generator w l nets
        set net [bulk $name]
        set instance $name
        if {$parts > 1} {
            dict incr count $name
            set instance ${name}_[dict get $count $name]
            set w [snap [expr {$w / double($parts)}]]
        }

        if {$net ne $group} {
            if {$group ne ""} {
                rect metal1 [expr {$bar_start - 0.145}] [expr {$y - 0.08}] $bar_end [expr {$y + 0.08}]
            }
            set group $net
            if {$net ne ""} {
                set tap [snap [expr {$cursor + $well_gap}]]
                bulk_tap $net $tap $y
                set bar_start $tap
                set cursor [expr {$tap + $well_gap - $gap}]
            }
        }

        set x [snap [expr {$cursor + $gap + 0.46}]]
        switch $generator {
            nmos - pmos {mos $instance $generator $w $l $x $y $nets}
            rhigh {resistor $instance $w $l $x $y $nets}
            cmim {
                set x [snap [expr {$cursor + 4.0}]]
                capacitor $instance $w $l $x $y $nets
            }
        }
        lassign [bbox $instance] x1 y1 x2 y2
        if {$generator eq "cmim"} {set x2 [expr {$x2 + 1.4}]}
        set cursor $x2
        set bar_end [expr {$x2 - 0.38}]
        set top [expr {max($top, $y2)}]
    }
    if {$group ne ""} {
        rect metal1 [expr {$bar_start - 0.145}] [expr {$y - 0.08}] $bar_end [expr {$y + 0.08}]
    }
    return [list $cursor $top]
}

# CELL
proc draw {} {
    variable rows
    variable ports
    variable pitch
    variable rail
    variable stubs
    variable spaced

    # A saved ota_main.mag would be read back and drawn over, so the cell is
    # created in memory, and first deleted where the session holds it.
    drc off
    if {[cellname list exists ota_main] ne "0"} {
        load ota_main_empty -silent
        cellname delete ota_main
    }
    cellname create ota_main
    load ota_main -silent
    catch {cellname delete ota_main_empty}
    select top cell
    edit

    # TRUNK COLUMNS
    # Nets that meet in more than one channel, and ports, get a vertical
    # Metal3 trunk left of the rows.
    set seen [dict create]
    foreach row $rows {
        foreach net [row_nets $row] {dict incr seen $net}
    }
    set trunk [dict create VSS 1.5 VDD 3.0]
    set x 5.0
    foreach net {IB ENA ENA_B} {
        dict set trunk $net $x
        set x [expr {$x + 2.0}]
    }
    set inner {OUT INN INP NF2 NF1 PF2 PF1}
    set after 0
    foreach net [lsort [dict keys $seen]] {
        if {[dict exists $trunk $net] || [dict get $seen $net] < 2 || $net in $inner} {continue}
        set spacing [expr {$net in $spaced}]
        if {$spacing && !$after} {set x [expr {$x + 2 * $pitch}]}
        dict set trunk $net [snap $x]
        set x [expr {$x + $pitch * (1 + 2 * $spacing)}]
        set after $spacing
    }

    # The trunks of the ports on the signal path and of the folding nodes
    # stand last, next to the rows, which keeps their tracks short.
    set x [expr {$x + 1.4}]
    foreach net $inner {
        dict set trunk $net [snap $x]
        set x [expr {$x + 2.0}]
    }
    set x0 [snap [expr {$x - 0.4}]]

    # ROWS AND CHANNELS
    set y [expr {$rail + 1.5}]
    set width 0
    set tracks {}
    foreach row $rows {
        set stubs {}
        lassign [place_row $row $x0 $y] right top
        set width [expr {max($width, $right)}]

        set sorted [lsort -real -index 1 $stubs]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            set a [lindex $sorted [expr {$i - 1}]]
            set b [lindex $sorted $i]
            if {[lindex $b 1] - [lindex $a 1] < $pitch - 0.001} {
                error "ota_main: stubs of [lindex $a 0] and [lindex $b 0] closer than $pitch um at x = [lindex $a 1]"
            }
        }

        set level [snap [expr {$top + 0.9}]]
        set after 0
        foreach net [row_nets $row] {
            set spacing [expr {$net in $spaced}]
            if {$spacing} {
                set level [snap [expr {$level + $pitch}]]
            }
            set after $spacing
            set xs {}
            foreach s $stubs {
                if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
            }
            if {[dict exists $trunk $net]} {lappend xs [dict get $trunk $net]}
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            rect metal2 [expr {$low - 0.15}] [expr {$level - 0.15}] [expr {$high + 0.15}] [expr {$level + 0.15}]
            foreach s $stubs {
                lassign $s name sx sy
                if {$name ne $net} {continue}
                rect metal3 [expr {$sx - 0.15}] [expr {$sy - 0.145}] [expr {$sx + 0.15}] [expr {$level + 0.145}]
                via via2 $sx $level
            }
            if {[dict exists $trunk $net]} {
                via via2 [dict get $trunk $net] $level
                lappend tracks [list $net $level]
            }
            set level [snap [expr {$level + $pitch * (1 + $spacing)}]]
        }
        set y [snap [expr {$level - $pitch * (1 + $after) + 1.9}]]
    }
    set width [snap [expr {$width + 1.5}]]

    # RAILS AND PORTS
    set port_y [snap [expr {$y - 0.7}]]
    set height [snap [expr {$port_y + 0.75 + $rail}]]
    rect metal2 0 [expr {$height - $rail}] $width $height
    label VDD FreeSans 0.5 0 0 0 c metal2
    port make
    rect metal2 0 0 $width $rail
    label VSS FreeSans 0.5 0 0 0 c metal2
    port make
    # INP is taken out at the bottom edge, where the attenuator's FB is met,
    # which spares FB the trunk above its last track.
    set low_port_y [expr {$rail + 1.0}]
    foreach net $ports {
        pin $net metal2 [dict get $trunk $net] [expr {$net eq "INP" ? $low_port_y : $port_y}]
    }

    # TRUNKS
    dict for {net tx} $trunk {
        set levels {}
        foreach t $tracks {
            if {[lindex $t 0] eq $net} {lappend levels [lindex $t 1]}
        }
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        set half 0.15
        switch $net {
            VSS {set low 0.35; set half 0.5}
            VDD {set high [expr {$height - 0.35}]; set half 0.5}
        }
        if {$net eq "INP"} {
            set low $low_port_y
            via via2 $tx $low_port_y
        } elseif {[lsearch -exact $ports $net] >= 0} {
            set high $port_y
            via via2 $tx $port_y
        }
        rect metal3 [expr {$tx - $half}] [expr {$low - 0.145}] [expr {$tx + $half}] [expr {$high + 0.145}]
    }
    foreach offset {-0.5 0 0.5} {
        via via2 [dict get $trunk VSS] [expr {$rail / 2.0 + $offset}]
        via via2 [dict get $trunk VDD] [expr {$height - $rail / 2.0 + $offset}]
    }

    select top cell
    save ota_main
    gds write ota_main.gds
    puts "ota_main: $width x $height um"
}

draw
}
