# DRAWING HELPERS

# Everything is drawn in the coordinates of the P half (left of the axis).
# The N half is the mirror image, so every helper takes the side.
set ota_axis 31.0

proc ota_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota_x {side x} {
    global ota_axis
    if {$side eq "N"} {
        return [expr {2.0 * $ota_axis - $x}]
    }
    return $x
}

proc ota_rect {side layer x1 y1 x2 y2} {
    set a [ota_x $side $x1]
    set b [ota_x $side $x2]
    if {$a > $b} {
        set t $a
        set a $b
        set b $t
    }
    box [ota_grid $a] [ota_grid $y1] [ota_grid $b] [ota_grid $y2]
    paint $layer
}

# Cut layer on a drawn rectangle, with both metals grown around it
proc ota_via {side type x1 y1 x2 y2 {grow 0.05}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    foreach metal [dict get $metals $type] {
        ota_rect $side $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    ota_rect $side $type $x1 $y1 $x2 $y2
}

# Square via of the usual size centred on (x, y)
proc ota_cut {side type x y} {
    ota_via $side $type [expr {$x - 0.1}] [expr {$y - 0.1}] \
        [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and Via2 stacked at one point, with a Metal2 pad large enough for M2.d
proc ota_stack {side x y} {
    ota_cut $side via1 $x $y
    ota_rect $side m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    ota_cut $side via2 $x $y
}

# MOS placed by its lower-left corner in P-half coordinates. The gate
# contacts are put on one side only (top or bottom) so that a single
# Metal1 strap can join them. Returns the geometry needed for wiring.
proc ota_mos {side name type x y w l nf gate} {
    set pmos [string match *pmos $type]
    set pitch [expr {$l + 0.38}]
    set margin [expr {$pmos ? 0.31 : 0.0}]
    set width [expr {$nf * $pitch + 0.3 + 2 * $margin}]
    set height [expr {$w + 0.37 + ($pmos ? 0.31 : 0.18)}]

    set left [expr {$side eq "N" ? [ota_x N $x] - $width : $x}]
    box [ota_grid $left] [ota_grid $y] [ota_grid $left] [ota_grid $y]
    set options [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]
    if {$gate eq "top"} {
        lappend options botc 0
    } else {
        lappend options topc 0
    }
    magic::gencell sg13g2::$type $name {*}$options

    if {$gate eq "top"} {
        set top [expr {$y + $height - 0.37}]
        set bottom [expr {$top - $w}]
        set pad [list [expr {$y + $height - 0.23}] [expr {$y + $height - 0.07}]]
    } else {
        set bottom [expr {$y + 0.37}]
        set top [expr {$bottom + $w}]
        set pad [list [expr {$y + 0.07}] [expr {$y + 0.23}]]
    }
    set active [expr {$x + $margin}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$active + 0.15 + $i * $pitch}]
    }
    set gate_left [expr {$active + 0.34}]
    set gate_right [expr {$active + 0.34 + ($nf - 1) * $pitch + $l}]
    return [dict create strips $strips bottom [expr {$bottom + 0.07}] \
        top [expr {$top - 0.07}] pad $pad gate_left $gate_left \
        gate_right $gate_right width $width height $height]
}

# Metal2 strap over the strips of one parity (0 even, 1 odd), with one
# Via1 per strip. The strap may run on past the device to x1/x2.
proc ota_strap {side device parity y1 y2 {x1 ""} {x2 ""}} {
    set strips [dict get $device strips]
    set first ""
    for {set index $parity} {$index < [llength $strips]} {incr index 2} {
        set sx [lindex $strips $index]
        if {$first eq ""} {set first $sx}
        set last $sx
        ota_rect $side via1 [expr {$sx - 0.1}] [expr {$y1 + 0.05}] \
            [expr {$sx + 0.1}] [expr {$y2 - 0.05}]
    }
    if {$x1 eq ""} {set x1 [expr {$first - 0.15}]}
    if {$x2 eq ""} {set x2 [expr {$last + 0.15}]}
    ota_rect $side m2 $x1 $y1 $x2 $y2
}

# Metal1 strap over the gate contacts, grown away from the device
proc ota_gate {side device {x1 ""} {x2 ""}} {
    lassign [dict get $device pad] p1 p2
    if {$x1 eq ""} {set x1 [dict get $device gate_left]}
    if {$x2 eq ""} {set x2 [dict get $device gate_right]}
    if {$p1 > [dict get $device top]} {
        ota_rect $side m1 $x1 $p1 $x2 [expr {$p2 + 0.14}]
    } else {
        ota_rect $side m1 $x1 [expr {$p1 - 0.14}] $x2 $p2
    }
}

proc ota_tap {type x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $type]
    ota_rect P $type $x1 $y1 $x2 $y2
    ota_rect P $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Bottom plate tab: Metal5 out of the plate, Via4 and Via3 onto a Metal3 trunk
proc ota_plate_tab {side x y1 y2} {
    ota_rect $side m5 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    ota_via $side via4 [expr {$x - 0.25}] [expr {$y2 - 0.8}] \
        [expr {$x + 0.25}] [expr {$y2 - 0.3}]
    ota_cut $side via3 $x [expr {$y2 - 0.55}]
}

# Top plate tab: TopMetal1 out of the plate onto a Metal5 island, then down
# to Metal4 at (x, y) where y is the island centre
proc ota_top_tab {side x plate_top y} {
    ota_rect $side m6 [expr {$x - 1.4}] $plate_top [expr {$x + 1.4}] [expr {$y + 0.9}]
    ota_rect $side m5 [expr {$x - 1.0}] [expr {$y - 0.6}] [expr {$x + 1.0}] [expr {$y + 0.6}]
    ota_rect $side via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    ota_via $side via4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc ota_port {name x top} {
    box [ota_grid [expr {$x - 0.2}]] [ota_grid [expr {$top - 1.0}]] \
        [ota_grid [expr {$x + 0.2}]] [ota_grid $top]
    paint m2
    label $name c metal2
    port make
}

# CELL

proc draw_mdac1_ota {cell} {
    global ota_axis
    set axis $ota_axis
    set width [expr {2 * $axis}]
    set height 74.0
    set riser_top [expr {$height - 0.65}]

    load $cell -force
    box 0 0 0 0

    # Trunk and riser x centres on the P half; the N half mirrors them
    set column {VSS 0.6 VDD 1.8 VCMFB 3.0 OUT 5.5 A 16.5 X 26.75}

    # COMPENSATION CAPACITORS
    foreach side {P N} {
        set left [expr {$axis - 1.0 - 26.95}]
        if {$side eq "N"} {set left [expr {$axis + 1.0}]}
        box $left 0.5 $left 0.5
        magic::gencell sg13g2::cap_cmim XCC$side w 25.75 l 25.75
        ota_plate_tab $side [dict get $column X] 27.3 28.75
        ota_top_tab $side [dict get $column OUT] 26.0 28.7
        ota_cut $side via3 [dict get $column OUT] 28.7
    }

    # SUBSTRATE TAPS
    # The lower row leaves room for XM2, which reaches down into it.
    foreach {x1 x2} {1.0 18.0 29.6 32.4 44.0 61.0} {
        ota_tap psd $x1 30.4 $x2 31.0
    }
    foreach {x1 x2} {0.3 18.0 29.3 32.7 44.0 61.7} {
        ota_rect P m1 $x1 30.45 $x2 30.95
    }
    foreach side {P N} {
        ota_rect $side m2 17.55 30.5 29.7 30.9
        ota_cut $side via1 17.8 30.7
        ota_cut $side via1 29.45 30.7
    }
    ota_tap psd 1.0 43.0 [expr {$width - 1.0}] 43.6
    ota_rect P m1 0.3 43.05 [expr {$width - 0.3}] 43.55

    # VDD WELL AND TAP
    ota_rect P nwell 0.6 44.2 [expr {$width - 0.6}] 56.3
    ota_tap nsd 1.6 44.6 [expr {$width - 1.6}] 45.2
    ota_rect P m1 1.5 44.65 [expr {$width - 1.5}] 45.15

    foreach side {P N} {
        set out [dict get $column OUT]
        set trunk_a [dict get $column A]
        set trunk_x [dict get $column X]

        # Second stage: XM3 as two rows of ten fingers sharing one gate strap
        set m3a [ota_mos $side XM3${side}a sg13_lv_nmos 1.5 31.6 2.4 1 10 top]
        set m3b [ota_mos $side XM3${side}b sg13_lv_nmos 1.5 34.85 2.4 1 10 bottom]
        ota_rect $side m1 [dict get $m3a gate_left] 34.32 16.8 35.08
        ota_strap $side $m3a 0 31.85 32.45
        ota_strap $side $m3a 1 33.0 33.6 0.3
        ota_strap $side $m3b 0 35.4 36.0
        ota_strap $side $m3b 1 36.8 37.4 0.3

        # First-stage loads: XM2 under XM1, gates joined between them
        set m2 [ota_mos $side XM2$side sg13_lv_nmos 19.02 30.1 3 2 4 top]
        set m1 [ota_mos $side XM1$side sg13_lv_nmos 17.5 33.95 8 1 8 bottom]
        ota_rect $side m1 [dict get $m1 gate_left] 33.42 $axis 34.18
        ota_strap $side $m2 0 31.85 32.35
        ota_strap $side $m2 1 32.71 33.21 "" 29.65
        ota_strap $side $m1 1 34.6 35.2
        ota_strap $side $m1 0 41.4 42.0 16.35
        ota_rect $side m1 29.3 30.6 29.6 33.21
        ota_cut $side via1 29.45 33.01

        # Output load XM4 in the VDD well
        set m4 [ota_mos $side XM4$side sg13_lv_pmos 2.0 45.6 8 0.5 20 top]
        ota_gate $side $m4 2.85 21.15
        ota_strap $side $m4 1 46.2 46.8 1.5
        ota_strap $side $m4 0 52.8 53.4

        # OUTP / OUTN trunk
        ota_rect $side m3 [expr {$out - 0.15}] 28.55 [expr {$out + 0.15}] $riser_top
        foreach y {32.15 35.7 53.1} {
            ota_cut $side via2 $out $y
        }

        # XP / XN trunk from the capacitor plate to XM1 and XM2
        ota_rect $side m3 [expr {$trunk_x - 0.15}] 28.05 [expr {$trunk_x + 0.15}] 35.2
        ota_cut $side via2 $trunk_x 32.1
        ota_cut $side via2 $trunk_x 34.9

        # AP / AN trunk: XM3 gates, XM1 drains, pair drains, port
        ota_rect $side m3 [expr {$trunk_a - 0.15}] 34.55 [expr {$trunk_a + 0.15}] $riser_top
        ota_stack $side $trunk_a 34.7
        ota_cut $side via2 $trunk_a 41.7

        # Supply risers at the cell edge
        set vss [dict get $column VSS]
        set vdd [dict get $column VDD]
        ota_rect $side m3 [expr {$vss - 0.3}] 30.45 [expr {$vss + 0.3}] $riser_top
        ota_rect $side m3 [expr {$vdd - 0.3}] 44.65 [expr {$vdd + 0.3}] $riser_top
        foreach y {30.7 43.3} {
            ota_stack $side $vss $y
        }
        foreach y {33.3 37.1} {
            ota_cut $side via2 $vss $y
        }
        ota_stack $side $vdd 44.9
        ota_cut $side via2 $vdd 46.5
    }

    # VCMFB: one riser on the P half, the N half joined across the well gap
    set vcmfb [dict get $column VCMFB]
    ota_rect P m3 [expr {$vcmfb - 0.15}] 54.05 [expr {$vcmfb + 0.15}] $riser_top
    ota_stack P $vcmfb 54.2
    foreach side {P N} {
        ota_cut $side via1 21.0 54.2
        ota_rect $side m2 20.85 54.05 21.15 57.3
    }
    ota_rect P m2 20.85 57.0 [ota_x N 20.85] 57.3

    # TAIL CURRENT SOURCE
    set tail [ota_mos P XMTAIL sg13_lv_pmos [expr {$axis - 7.5}] 45.6 10 0.5 16 top]
    ota_gate P $tail
    ota_strap P $tail 1 46.2 46.8
    ota_rect P m2 1.5 46.2 [expr {$width - 1.5}] 46.8
    ota_strap P $tail 0 54.8 55.4

    # Bias risers on the axis
    set vbn [expr {$axis - 0.6}]
    set vbp [expr {$axis + 0.6}]
    ota_rect P m3 [expr {$vbn - 0.15}] 33.5 [expr {$vbn + 0.15}] $riser_top
    ota_stack P $vbn 33.8
    ota_rect P m3 [expr {$vbp - 0.15}] 56.05 [expr {$vbp + 0.15}] $riser_top
    ota_stack P $vbp 56.2

    # INPUT PAIR WELL AND TAP
    set pair_left [expr {$axis - 14.025}]
    ota_rect P nwell 16.0 58.1 [expr {$width - 16.0}] 70.3
    ota_tap nsd 16.6 58.4 [expr {$width - 16.6}] 59.0
    ota_rect P m1 16.65 58.45 [expr {$width - 16.65}] 58.95

    # Tail links from XMTAIL drains to the pair sources and well tap
    foreach offset {3.0 7.0} {
        foreach side {P N} {
            set x [expr {$axis - $offset}]
            ota_rect $side m3 [expr {$x - 0.15}] 54.85 [expr {$x + 0.15}] 60.75
            ota_cut $side via2 $x 55.1
            ota_stack $side $x 58.7
            ota_cut $side via2 $x 60.5
        }
    }

    # INPUT PAIR
    # Single fingers in the order D ABBA ABBA ABBA D (A = XMINP, B = XMINN).
    # The end dummies have gate, drain and source on TAIL.
    set pattern {D A B B A A B B A A B B A D}
    set pitch 2.0
    for {set k 0} {$k < 14} {incr k} {
        set role [lindex $pattern $k]
        set x [expr {$pair_left + $k * $pitch}]
        set name [dict get {D XMDUM A XMINP B XMINN} $role]_$k
        ota_mos P $name sg13_lv_pmos $x 59.6 10 0.75 1 top
        set drain [expr {$x + 0.46}]
        set source [expr {$x + 1.59}]
        set gate [expr {$x + 1.025}]
        ota_rect P via1 [expr {$source - 0.1}] 60.25 [expr {$source + 0.1}] 60.75
        switch $role {
            D {
                ota_rect P via1 [expr {$drain - 0.1}] 60.25 [expr {$drain + 0.1}] 60.75
                ota_rect P m1 [expr {$x + 0.67}] 70.05 [expr {$x + 1.72}] 70.21
                ota_rect P m1 [expr {$x + 1.46}] 69.8 [expr {$x + 1.72}] 70.21
            }
            A {
                ota_rect P via1 [expr {$drain - 0.1}] 63.05 [expr {$drain + 0.1}] 63.55
                ota_rect P m1 [expr {$gate - 0.15}] 70.05 [expr {$gate + 0.15}] 71.8
                ota_rect P via1 [expr {$gate - 0.1}] 71.55 [expr {$gate + 0.1}] 71.75
            }
            B {
                ota_rect P via1 [expr {$drain - 0.1}] 65.05 [expr {$drain + 0.1}] 65.55
                ota_rect P m1 [expr {$gate - 0.15}] 70.05 [expr {$gate + 0.15}] 70.9
                ota_rect P via1 [expr {$gate - 0.1}] 70.65 [expr {$gate + 0.1}] 70.85
            }
        }
    }
    set first_gate [expr {$pair_left + $pitch + 1.025}]
    set last_gate [expr {$pair_left + 12 * $pitch + 1.025}]
    set a_drain_last [expr {$pair_left + 12 * $pitch + 0.46}]
    set b_drain_first [expr {$pair_left + 2 * $pitch + 0.46}]
    set trunk_a [dict get $column A]

    # Source strap, then AP and AN drain straps out to their trunks
    ota_rect P m2 [expr {$pair_left + 0.31}] 60.2 [expr {$pair_left + 13 * $pitch + 1.74}] 60.8
    ota_rect P m2 [expr {$trunk_a - 0.15}] 63.0 [expr {$a_drain_last + 0.15}] 63.6
    ota_rect P m2 [expr {$b_drain_first - 0.15}] 65.0 [ota_x N [expr {$trunk_a - 0.15}]] 65.6
    ota_cut P via2 $trunk_a 63.3
    ota_cut N via2 $trunk_a 65.3

    # Gate straps: INN below, INP above, both the full width of the pair
    # so that the two summing nodes see the same strap length
    foreach y {70.6 71.5} {
        ota_rect P m2 [expr {$first_gate - 0.15}] $y [expr {$last_gate + 0.15}] [expr {$y + 0.3}]
    }

    # NEUTRALISATION CAPACITORS
    # XCNN (INN to AP) sits on the P half beside the AP trunk, XCNP mirrors it.
    foreach side {P N} cap {XCNN XCNP} strap_y {70.75 71.65} {
        set left [ota_grid [expr {$side eq "N" ? [ota_x N 15.3] : 10.5}]]
        box $left 63.0 $left 63.0
        magic::gencell sg13g2::cap_cmim $cap w 3.6 l 3.6
        ota_rect $side m5 15.0 64.6 16.85 65.4
        ota_via $side via4 16.25 64.75 16.75 65.25 0.05
        ota_cut $side via3 16.5 65.0
        ota_top_tab $side 12.9 66.5 68.9
        ota_rect $side m4 12.6 68.6 13.2 [expr {$strap_y + 0.2}]
        ota_rect $side m4 12.6 [expr {$strap_y - 0.2}] 21.45 [expr {$strap_y + 0.2}]
        ota_cut $side via3 21.3 $strap_y
        ota_rect $side m3 21.1 [expr {$strap_y - 0.2}] 21.5 [expr {$strap_y + 0.2}]
        ota_cut $side via2 21.3 $strap_y
    }

    # Summing-node jumpers from the gate straps up to the port row
    set inp [expr {$axis - 2.0}]
    set inn [expr {$axis + 2.0}]
    foreach x [list $inp $inn] y {71.65 70.75} {
        ota_cut P via2 $x $y
        ota_rect P m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $riser_top
    }

    # PORTS
    # Every riser ends in Via2 inside its port rectangle, so no other
    # shape comes within 0.65 um of the top edge.
    set ports {}
    set places {}
    foreach {name side key} {VSS P VSS VSS N VSS VDD P VDD VDD N VDD OUTP P OUT OUTN N OUT
                             AP P A AN N A} {
        lappend places $name [ota_x $side [dict get $column $key]]
    }
    lappend places VCMFB $vcmfb VBN $vbn VBP $vbp INP $inp INN $inn
    foreach {name x} $places {
        ota_port $name $x $height
        ota_cut P via2 $x [expr {$height - 0.8}]
        dict lappend ports $name $x
    }

    select top cell
    writeall force
    return [dict create width $width height $height ports $ports]
}
