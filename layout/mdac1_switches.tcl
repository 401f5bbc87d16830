namespace eval mdac1_switches {
    variable risers {}
    variable port_x {}
    variable cell
}

# DRAWING HELPERS

proc mdac1_switches::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc mdac1_switches::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The centre is snapped first so that every cut stays exactly 0.2 um.
proc mdac1_switches::cut {layer x y} {
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack from metal LOW up to metal HIGH. Every metal from PADDED up gets
# a pad large enough for the minimum metal area.
proc mdac1_switches::stack {x y low high {width 0.3} {height 0.5} {padded 0}} {
    for {set m [expr {max($low, $padded)}]} {$m <= $high} {incr m} {
        rect metal$m [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
            [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    }
    for {set m $low} {$m < $high} {incr m} {
        cut via$m $x $y
    }
}

# A riser is a vertical wire that ends on its net's track in the channel:
# Metal2 rising from the NMOS row and the drivers, Metal4 falling from the
# PMOS row.
proc mdac1_switches::riser {net layer x y} {
    variable risers
    lappend risers [list $net $layer $x $y]
}

# TRANSISTORS

# Gate contacts face the channel. Even strips carry DRAIN; MIRROR puts the
# gate tap on the right and flips the strip order. A STRAP device (PMOS only)
# joins its drains on Metal2 along the bottom of the strips and its sources
# along the top, and leaves its risers to the caller.
proc mdac1_switches::fet {type inst left bottom w l nf drain gate source mirror {strap 0}} {
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
    set right [expr {$left + $width}]
    set top [expr {$bottom + $w}]
    if {$type eq "nmos"} {
        box [um $left] [um [expr {$bottom - 0.18}]] [um $left] [um [expr {$bottom - 0.18}]]
        magic::gencell sg13g2::sg13_lv_nmos $inst w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 topc 1 botc 0
    } else {
        box [um [expr {$left - 0.31}]] [um [expr {$bottom - 0.37}]] \
            [um [expr {$left - 0.31}]] [um [expr {$bottom - 0.37}]]
        magic::gencell sg13g2::sg13_lv_pmos $inst w $w l $l nf $nf \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 1
    }
    # The generator names its cells by a weak hash of the parameters, and two
    # sizes can collide; a private name keeps a later device from redrawing
    # this one.
    variable cell
    cellname rename [instance list celldef $inst] ${cell}_$inst
    select cell $inst
    set drawn [expr {[lindex [box values] 2] - [lindex [box values] 0]}]
    set expected [expr {$type eq "nmos" ? $width : $width + 0.62}]
    if {abs($drawn - $expected) > 0.003} {
        error "$inst is $drawn um wide, expected $expected"
    }
    select clear

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$left + 0.15 + $i * $pitch}]
        set k [expr {$mirror ? $nf - $i : $i}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        dict lappend strips $net $x
        if {$strap} {
            cut via1 $x [expr {$net eq $drain ? $bottom + 0.22 : $top - 0.22}]
        } elseif {$type eq "nmos"} {
            cut via1 $x [expr {$top - 0.22}]
            riser $net 2 $x [expr {$top - 0.365}]
        } else {
            stack $x [expr {$bottom + 0.22}] 1 4 0.26 0.6 2
            riser $net 4 $x [expr {$bottom + 0.365}]
        }
    }
    if {$strap} {
        foreach net [list $drain $source] y [list [expr {$bottom + 0.22}] [expr {$top - 0.22}]] {
            set xs [lsort -real [dict get $strips $net]]
            rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.15}] \
                [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.15}]
        }
    }

    set first [expr {$left + 0.34 + $l / 2 - 0.13}]
    set last [expr {$left + 0.34 + $l / 2 + ($nf - 1) * $pitch + 0.13}]
    if {$mirror} {
        set tap [expr {$right + 0.45}]
        set x1 $first
        set x2 [expr {$tap + 0.15}]
    } else {
        set tap [expr {$left - 0.45}]
        set x1 [expr {$tap - 0.15}]
        set x2 $last
    }
    if {$type eq "nmos"} {
        rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.42}]
        cut via1 $tap [expr {$top + 0.28}]
        riser $gate 2 $tap [expr {$top + 0.135}]
    } else {
        rect metal1 $x1 [expr {$bottom - 0.42}] $x2 [expr {$bottom - 0.14}]
        stack $tap [expr {$bottom - 0.28}] 1 4 0.26 0.6 2
        riser $gate 4 $tap [expr {$bottom - 0.135}]
    }
    return $width
}

# Places a row of devices outward from the axis, P side to the left and its
# mirror image, with N-side nets, to the right.
proc mdac1_switches::row {type axis start bottom devices {strap 0}} {
    set distance $start
    set extent {}
    foreach device $devices {
        lassign $device name w l nf pside nside own
        set strapped [expr {$own ne "" ? $own : $strap}]
        set width [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
        set inner $distance
        set outer [expr {$distance + $width}]
        fet $type ${name}_p [expr {$axis - $outer}] $bottom $w $l $nf {*}$pside 0 $strapped
        fet $type ${name}_n [expr {$axis + $inner}] $bottom $w $l $nf {*}$nside 1 $strapped
        lappend extent [list $inner $outer]
        set distance [expr {$outer + 1.2}]
    }
    return $extent
}

proc mdac1_switches::reach {start devices} {
    set distance $start
    foreach device $devices {
        lassign $device name w l nf
        set distance [expr {$distance + $nf * $l + ($nf - 1) * 0.38 + 0.68 + 1.2}]
    }
    return [expr {$distance - 1.2}]
}

# STANDARD CELLS

proc mdac1_switches::stdcell {master x y pins} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $master
    foreach {net px py} $pins {
        set cx [expr {$x + $px}]
        set cy [expr {$y + $py}]
        rect metal1 [expr {$cx - 0.105}] [expr {$cy - 0.15}] [expr {$cx + 0.105}] [expr {$cy + 0.15}]
        cut via1 $cx $cy
        riser $net 2 $cx [expr {$cy - 0.145}]
    }
}

# TAPS

proc mdac1_switches::tap {kind x1 x2 y} {
    if {$kind eq "ptap"} {
        rect psd $x1 $y $x2 [expr {$y + 0.36}]
        rect psc [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    } else {
        rect nsd $x1 $y $x2 [expr {$y + 0.36}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.26}]
    }
    rect metal1 $x1 [expr {$y + 0.03}] $x2 [expr {$y + 0.33}]
}

# CELL

proc draw_mdac1_switches {name} {
    set ns mdac1_switches
    set ${ns}::risers {}
    set ${ns}::port_x {}
    set ${ns}::cell $name
    set saved_units [units]
    units microns

    # The kit's cells keep their own layers, so they are read only once.
    if {"sg13g2_inv_8" ni [cellname list allcells]} {
        gds readonly true
        gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    }
    load $name -force

    set vcm_devices {
        {pif 5.2 0.2 15 {BFP SWINB VINP} {BFN SWINB VINN}}
        {pis 5.2 0.2 15 {BSP SWINB VINP} {BSN SWINB VINN}}
    }
    # The input switches' well is on VCM, so the VDD wells keep NW.b1 clear of it.
    # The Cf hold switch is strapped, so that the summing node's port, which
    # drops over it, runs over none of its risers.
    set vdd_devices {
        {phf  5.0 0.3 8 {BFP SWHOLDB VCM} {BFN SWHOLDB VCM} 1}
        {pfb  5.0 0.3 8 {BFP P2B FBP}     {BFN P2B FBN}}
        {phs  5.0 0.3 8 {BSP SWHOLDB VCM} {BSN SWHOLDB VCM}}
        {pdp  5.0 0.3 4 {BSP SPB REFP}    {BSN SPB REFN}}
        {pdz  5.0 0.3 8 {BSP SZB VCM}     {BSN SZB VCM}}
        {pdn  5.0 0.3 4 {BSP SNB REFN}    {BSN SNB REFP}}
        {prst 4.0 0.3 2 {OUTP P1B OUTN}   {OUTP P1B OUTN}}
    }

    # The PMOS row is the wider one and sets the axis.
    set axis [expr {[${ns}::reach [expr {[${ns}::reach 0.6 $vcm_devices] + 3.6}] $vdd_devices] + 1.2}]
    set n_bottom 1.2
    set track_pitch 0.5
    set track_base 7.3

    # SUPPLY RAIL AND DRIVERS
    set cells {
        sg13g2_inv_1   1.44 {CALHOLD 0.4675 1.685 CALHOLDB 0.97 2.9}
        sg13g2_nand2_1 1.92 {P1 1.435 1.685 CALHOLD 0.475 1.685 SWHOLDN 0.96 2.9}
        sg13g2_nand2_2 2.88 {CALHOLDB 0.96 1.6675 P1 1.92 2.1 SWINN 1.44 2.0}
        sg13g2_inv_8   4.80 {SWINN 1.65 1.7 SWIN 3.905 2.9}
        sg13g2_inv_8   4.80 {SWIN 1.65 1.7 SWINB 3.905 2.9}
        sg13g2_inv_2   1.92 {SWHOLDN 0.445 1.685 SWHOLD 0.925 2.9}
        sg13g2_inv_2   1.92 {SWHOLD 0.445 1.685 SWHOLDB 0.925 2.9}
    }
    set row_width 0.0
    foreach {master width pins} $cells {
        set row_width [expr {$row_width + $width}]
    }
    set cells_left [expr {$axis - $row_width / 2}]
    set cells_right [expr {$axis + $row_width / 2}]
    set x $cells_left
    foreach {master width pins} $cells {
        ${ns}::stdcell $master $x 0.3 $pins
        set x [expr {$x + $width}]
    }

    # NMOS ROW
    # Reset switches are split in two halves so both sides see the same load.
    # The top-plate switch sits outside the input switches, so that no riser of
    # the summing node crosses the input's track.
    set nmos_devices {
        {mrst 4.0 0.3  1 {OUTP P1 OUTN}   {OUTP P1 OUTN}}
        {mrsa 1.0 0.3  1 {AP P1 AN}       {AP P1 AN}}
        {mif  5.2 0.3  5 {BFP SWIN VINP}  {BFN SWIN VINN}}
        {mis  5.2 0.3  5 {BSP SWIN VINP}  {BSN SWIN VINN}}
        {mt   3.0 0.13 2 {SUMP P1E VCMI}  {SUMN P1E VCMI}}
        {mfb  5.0 0.3  4 {BFP P2 FBP}     {BFN P2 FBN}}
        {mhf  5.0 0.3  4 {BFP SWHOLD VCM} {BFN SWHOLD VCM}}
        {mhs  5.0 0.3  4 {BSP SWHOLD VCM} {BSN SWHOLD VCM}}
        {mdp  5.0 0.3  2 {BSP SP REFP}    {BSN SP REFN}}
        {mdz  5.0 0.3  4 {BSP SZ VCM}     {BSN SZ VCM}}
        {mdn  5.0 0.3  2 {BSP SN REFN}    {BSN SN REFP}}
    }
    set extent [${ns}::row nmos $axis [expr {$row_width / 2 + 1.5}] $n_bottom $nmos_devices]
    set n_outer [lindex $extent end 1]

    # Substrate ties share the drivers' VSS rail.
    ${ns}::rect metal1 [expr {$axis - $n_outer - 1.0}] 0.08 [expr {$axis + $n_outer + 1.0}] 0.52
    ${ns}::tap ptap [expr {$axis - $n_outer - 1.0}] [expr {$cells_left - 0.4}] 0.12
    ${ns}::tap ptap [expr {$cells_right + 0.4}] [expr {$axis + $n_outer + 1.0}] 0.12
    ${ns}::rect metal1 $cells_right 3.86 [expr {$cells_right + 0.9}] 4.30

    # CHANNEL TRACKS
    # NMOS-only nets lie lowest and PMOS-only nets highest, so a Metal2 riser
    # and a Metal4 riser of different nets never share a track span. P and N
    # nets that stay on their own half share one track.
    set tracks {
        {VINP VINN}
        CALHOLD CALHOLDB SWINN SWHOLDN P1 P1E P2 SP SZ SN SWIN SWHOLD VCMI
        {SUMP SUMN} AP AN
        {BSP BSN} {BFP BFN} VCM REFP REFN {FBP FBN} OUTP OUTN
        SWINB SWHOLDB P2B SPB SZB SNB P1B
    }
    set index 0
    foreach group $tracks {
        foreach net $group {
            set track_y($net) [expr {$track_base + $index * $track_pitch}]
        }
        incr index
    }
    set track_top [expr {$track_base + ($index - 1) * $track_pitch}]

    # PMOS ROW
    set p_bottom [expr {$track_top + 1.0}]
    set vcm_extent [${ns}::row pmos $axis 0.6 $p_bottom $vcm_devices 1]
    set vcm_outer [lindex $vcm_extent end 1]

    # Input switch straps
    # One source strap joins both input switches of a side, and each strap
    # leaves on one riser. The input's riser falls outside the Cs switch, clear
    # of its gate tap, so that it runs over no strip.
    lassign [lindex $vcm_extent 0] f_inner f_outer
    lassign [lindex $vcm_extent 1] s_inner s_outer
    set drain_y [expr {$p_bottom + 0.22}]
    set source_y [expr {$p_bottom + [lindex $vcm_devices 0 1] - 0.22}]
    foreach sign {-1 1} input {VINP VINN} cf {BFP BFN} cs {BSP BSN} {
        set x1 [expr {$axis + $sign * ($f_inner + 0.02)}]
        set x2 [expr {$axis + $sign * ($s_outer + 1.03)}]
        ${ns}::rect metal2 [expr {min($x1, $x2)}] [expr {$source_y - 0.15}] \
            [expr {max($x1, $x2)}] [expr {$source_y + 0.15}]
        foreach net [list $input $cf $cs] \
                distance [list [expr {$s_outer + 0.9}] [expr {($f_inner + $f_outer) / 2}] \
                    [expr {($s_inner + $s_outer) / 2}]] \
                y [list $source_y $drain_y $drain_y] {
            set x [expr {round(($axis + $sign * $distance) / 0.005) * 0.005}]
            ${ns}::stack $x $y 2 4 0.26 0.6 3
            ${ns}::riser $net 4 $x [expr {$y + 0.145}]
        }
    }
    set vdd_start [expr {$vcm_outer + 3.6}]
    set vdd_extent [${ns}::row pmos $axis $vdd_start $p_bottom $vdd_devices]
    set vdd_outer [lindex $vdd_extent end 1]

    # Cf hold switch straps: the drain leaves at the outer end, beside the
    # gate tap, and VCM at the inner end.
    lassign [lindex $vdd_extent 0] h_inner h_outer
    set h_source_y [expr {$p_bottom + [lindex $vdd_devices 0 1] - 0.22}]
    foreach sign {-1 1} cf {BFP BFN} {
        foreach net [list $cf VCM] distance [list [expr {$h_outer - 0.15}] [expr {$h_inner + 0.83}]] \
                y [list $drain_y $h_source_y] {
            set x [expr {round(($axis + $sign * $distance) / 0.005) * 0.005}]
            ${ns}::stack $x $y 2 4 0.26 0.6 3
            ${ns}::riser $net 4 $x [expr {$y + 0.145}]
        }
    }

    # Wells and ties
    set tap_y [expr {$p_bottom + 5.7}]
    set well_top [expr {$tap_y + 0.66}]
    set well_bottom [expr {$p_bottom - 0.7}]
    ${ns}::rect nwell [expr {$axis - $vcm_outer - 0.75}] $well_bottom [expr {$axis + $vcm_outer + 0.75}] $well_top
    ${ns}::tap ntap [expr {$axis - $vcm_outer}] [expr {$axis + $vcm_outer}] $tap_y
    foreach sign {-1 1} {
        set inner [expr {$axis + $sign * ($vdd_start - 0.75)}]
        set outer [expr {$axis + $sign * ($vdd_outer + 0.75)}]
        ${ns}::rect nwell [expr {min($inner, $outer)}] $well_bottom [expr {max($inner, $outer)}] $well_top
        ${ns}::tap ntap [expr {min($inner, $outer) + 0.45}] [expr {max($inner, $outer) - 0.45}] $tap_y
    }

    set width [expr {2 * $axis}]
    set vdd_rail [expr {$well_top + 0.55}]
    set height [expr {$vdd_rail + 0.15 + 0.35 + 1.12}]

    # PORTS
    # Fixed drops: supplies to their rails and taps, VCM down the axis.
    set vdd_well_x [expr {$vdd_start - 0.15}]
    set fixed [list \
        VSS [expr {$cells_left - 0.6}] {1 0.3} \
        VDD [expr {$cells_right + 0.6}] [list 1 4.08 3 $vdd_rail] \
        VDD [expr {$axis - $vdd_well_x}] [list 1 [expr {$tap_y + 0.18}] 3 $vdd_rail] \
        VDD [expr {$axis + $vdd_well_x}] [list 1 [expr {$tap_y + 0.18}] 3 $vdd_rail] \
        VCM $axis [list 1 [expr {$tap_y + 0.18}] 3 $track_y(VCM)]]
    foreach {net x landings} $fixed {
        lappend ${ns}::port_x [list $net $x $landings]
    }

    # Signal ports start from the middle of their riser spans. A net that
    # reaches the PMOS row drops straight onto one of its PMOS via stacks,
    # because a landing in the channel would cross the Metal4 risers.
    set direct {}
    set free {}
    foreach net {VINP VINN REFP REFN VCMI SUMP SUMN BSP BFP BSN BFN FBP FBN
                 OUTP OUTN AP AN P1 P1B P1E P2 P2B SP SPB SZ SZB SN SNB CALHOLD} {
        set xs {}
        set stacks {}
        foreach r [set ${ns}::risers] {
            lassign $r other layer x y
            if {$other ne $net} continue
            lappend xs $x
            if {$layer == 4} { lappend stacks [list $x [expr {$y - 0.145}]] }
        }
        set xs [lsort -real $xs]
        set mid [expr {0.5 * ([lindex $xs 0] + [lindex $xs end])}]
        if {[llength $stacks]} {
            lappend direct [list $net $mid $stacks]
        } else {
            lappend free [list $net $mid]
        }
    }
    # Nets with a single landing, the inputs, take theirs first.
    set single {}
    set several {}
    foreach entry [lsort -real -index 1 $direct] {
        if {[llength [lindex $entry 2]] == 1} { lappend single $entry } else { lappend several $entry }
    }
    foreach entry [concat $single $several] {
        lassign $entry net mid stacks
        set best {}
        foreach s [lsort -real -index 0 $stacks] {
            lassign $s x y
            if {![${ns}::clear $x]} continue
            if {$best eq "" || abs($x - $mid) < abs([lindex $best 0] - $mid)} {
                set best [list $x $y]
            }
        }
        if {$best eq ""} { error "no place for port $net" }
        lappend ${ns}::port_x [list $net [lindex $best 0] [list 4 [lindex $best 1]]]
    }
    foreach entry [lsort -real -index 1 $free] {
        lassign $entry net mid
        set x [${ns}::free_x $mid $width]
        lappend ${ns}::port_x [list $net $x [list 3 $track_y($net)]]
    }

    # Risers and tracks
    foreach r [set ${ns}::risers] {
        lassign $r net layer x y
        set track $track_y($net)
        if {$layer == 2} {
            ${ns}::rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track + 0.145}]
            ${ns}::cut via2 $x $track
        } else {
            ${ns}::rect metal4 [expr {$x - 0.1}] [expr {$track - 0.145}] [expr {$x + 0.1}] $y
            ${ns}::cut via3 $x $track
        }
        lappend span($net) $x
    }
    foreach p [set ${ns}::port_x] {
        lassign $p net x
        if {[info exists track_y($net)]} { lappend span($net) $x }
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        ${ns}::rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$track_y($net) - 0.12}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$track_y($net) + 0.12}]
    }

    # Port drops on Metal5
    set vdd_xs {}
    set ports {}
    foreach p [set ${ns}::port_x] {
        lassign $p net x landings
        set low [expr {$height - 0.87}]
        foreach {metal y} $landings {
            # A landing on a track, the VDD rail or a PMOS stack gets no pad
            # on its own metal, which would crowd the next track.
            ${ns}::stack $x $y $metal 5 0.3 0.5 [expr {$metal == 1 ? 1 : $metal + 1}]
            set low [expr {min($low, $y)}]
        }
        ${ns}::rect metal5 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$height - 0.62}]
        ${ns}::stack $x [expr {$height - 0.87}] 3 5
        ${ns}::rect metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
        ${ns}::cut via2 $x [expr {$height - 0.87}]
        box [${ns}::um [expr {$x - 0.2}]] [${ns}::um [expr {$height - 1.0}]] \
            [${ns}::um [expr {$x + 0.2}]] [${ns}::um $height]
        label $net c metal2
        port make
        dict lappend ports $net [expr {round($x * 1000) / 1000.0}]
        if {$net eq "VDD"} { lappend vdd_xs $x }
    }
    set vdd_xs [lsort -real $vdd_xs]
    ${ns}::rect metal3 [expr {[lindex $vdd_xs 0] - 0.15}] [expr {$vdd_rail - 0.15}] \
        [expr {[lindex $vdd_xs end] + 0.15}] [expr {$vdd_rail + 0.15}]

    select top cell
    save $name
    set devices {}
    foreach child [cellname list children $name] {
        if {[string match ${name}_* $child]} { lappend devices $child }
    }
    writeall force {*}$devices
    eval units $saved_units
    return [list width [expr {round($width * 1000) / 1000.0}] \
        height [expr {round($height * 1000) / 1000.0}] ports $ports]
}

proc mdac1_switches::clear {x} {
    variable port_x
    foreach p $port_x {
        if {abs([lindex $p 1] - $x) < 1.2} { return 0 }
    }
    return 1
}

# Nearest x to MID that keeps 1.2 um from every other port. Only nets on
# the lower tracks use it, which no Metal4 riser reaches.
proc mdac1_switches::free_x {mid width} {
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
        set x [expr {round(($mid + $offset) / 0.005) * 0.005}]
        if {$x >= 1.0 && $x <= $width - 1.0 && [clear $x]} { return $x }
    }
    error "no place for a port near $mid"
}
