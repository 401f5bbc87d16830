set layout_dir [file dirname [file normalize [info script]]]
foreach part {mdac1_switches mdac1_caps mdac1_ota mdac1_cmfb} {
    source [file join $layout_dir $part.tcl]
}

# SUB-CELLS
# Left to right: cell, drawing procedure, and each port's net in the MDAC where the names differ.
set mdac1_parts {
    mdac1_switches draw_mdac1_switches {}
    mdac1_caps     draw_mdac1_caps     {}
    mdac1_ota      draw_mdac1_ota      {INP SUMN INN SUMP VBN VBNA VCMFB VCMFBA}
    mdac1_cmfb     draw_mdac1_cmfb     {VBN VBNC VCMFB VCMFBC PH1 P1 PH1B P1B PH2 P2 PH2B P2B}
}

# Channel tracks from the bottom up. The summing nodes run lowest, between the supplies, and the clocks
# run farthest from them.
set mdac1_tracks {
    VSS SUMP SUMN VDD AP AN BSP BFP BSN BFN REFP REFN VCM VCMI OUTP OUTN FBP FBN
    VCMFBA VCMFBC VBNA VBNC VBP VBN0 VA0 VBP0 CALHOLD SP SPB SZ SZB SN SNB P1E P1 P1B P2 P2B
}
set mdac1_internal {AP AN BSP BFP BSN BFN}
set mdac1_supplies {VDD VSS}

# The inputs stay out of the channel, where they would cross the summing nodes' tracks. Their ports are
# the switch part's own pins.
set mdac1_local {VINP VINN}

proc draw_sacora_mdac1 {} {
    global mdac1_parts mdac1_tracks mdac1_internal mdac1_supplies mdac1_local

    # DRAW AND MEASURE THE PARTS
    set gap 4.0
    set x 0.0
    set base 0.0
    set pins {}
    foreach {cell procedure rename} $mdac1_parts {
        set info [$procedure $cell]
        select top cell
        lassign [box values] llx lly
        select clear
        set origin($cell) [list $x $llx $lly]
        dict for {port xs} [dict get $info ports] {
            set net [expr {[dict exists $rename $port] ? [dict get $rename $port] : $port}]
            foreach xp $xs {
                dict lappend pins $net [list [expr {$x + $xp}] [dict get $info height]]
            }
        }
        set base [expr {max($base, [dict get $info height])}]
        set x [expr {$x + [dict get $info width] + $gap}]
    }
    set width [expr {$x - $gap}]

    load sacora_mdac1 -force
    foreach {cell procedure rename} $mdac1_parts {
        lassign $origin($cell) xo llx lly
        box values [format %.3fum [expr {$xo + $llx}]] [format %.3fum $lly] \
            [format %.3fum [expr {$xo + $llx}]] [format %.3fum $lly]
        getcell $cell
    }

    # CHANNEL
    # One Metal3 track per net. Metal2 rises from every pin to its track, and each external net runs on
    # to the left edge, where its port is.
    set y [expr {$base + 2.0}]
    foreach net $mdac1_tracks {
        if {![dict exists $pins $net]} { error "no sub-cell pin on $net" }
        set half [expr {$net in $mdac1_supplies ? 0.8 : 0.2}]
        set y [expr {$y + $half}]
        set xs {}
        foreach pin [dict get $pins $net] {
            lassign $pin xp top
            mdac1_rect metal2 [expr {$xp - 0.2}] [expr {$top - 0.5}] [expr {$xp + 0.2}] [expr {$y + 0.2}]
            mdac1_rect via2 [expr {$xp - 0.2}] [expr {$y - 0.2}] [expr {$xp + 0.2}] [expr {$y + 0.2}]
            lappend xs $xp
        }
        set left [expr {$net in $mdac1_internal ? [tcl::mathfunc::min {*}$xs] - 0.3 : 0.0}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        mdac1_rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        if {$net ni $mdac1_internal} {
            box values 0um [format %.3fum [expr {$y - $half}]] 0.6um [format %.3fum [expr {$y + $half}]]
            label $net c metal3
            port make
        }
        set y [expr {$y + $half + 0.6}]
    }
    foreach net $mdac1_local {
        set pin [dict get $pins $net]
        if {[llength $pin] != 1} { error "$net has [llength $pin] pins, expected one" }
        lassign [lindex $pin 0] xp top
        box values [format %.3fum [expr {$xp - 0.2}]] [format %.3fum [expr {$top - 1.0}]] \
            [format %.3fum [expr {$xp + 0.2}]] [format %.3fum $top]
        label $net c metal2
        port make
    }
    foreach net [dict keys $pins] {
        if {$net ni $mdac1_tracks && $net ni $mdac1_local} { error "sub-cell pin on $net has no track" }
    }
    save sacora_mdac1
    return [dict create width $width height $y]
}
