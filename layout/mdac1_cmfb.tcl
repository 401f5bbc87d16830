namespace eval mdac1_cmfb {
    variable xoff 0.0
    variable side 1
    variable bus_y {}
    variable drops {}
}

# Paint in axis coordinates. On the n side (side -1) x is mirrored about the axis.
proc mdac1_cmfb::rect {layer x1 y1 x2 y2} {
    variable xoff
    variable side
    if {$side < 0} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    box values [format %.3fum [expr {$x1 + $xoff}]] [format %.3fum $y1] \
        [format %.3fum [expr {$x2 + $xoff}]] [format %.3fum $y2]
    paint $layer
}

# Gencell with its lower-left corner at (x, y); width is needed to mirror it.
proc mdac1_cmfb::place {x y width device name args} {
    variable xoff
    variable side
    if {$side < 0} {
        set x [expr {-$x - $width}]
    }
    box values [format %.3fum [expr {$x + $xoff}]] [format %.3fum $y] \
        [format %.3fum [expr {$x + $xoff}]] [format %.3fum $y]
    magic::gencell sg13g2::$device $name {*}$args
}

proc mdac1_cmfb::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 from a vertical at x onto the net's Metal3 bus; the bus is painted later over all its drops.
# OUT and A name the side's own output and first-stage node.
proc mdac1_cmfb::drop {net x} {
    variable side
    variable bus_y
    variable drops
    set track $net
    if {$net in {OUT A}} {
        set net $net[expr {$side > 0 ? "P" : "N"}]
    }
    set y [dict get $bus_y $track]
    via via2 $x $y
    dict lappend drops $net [list [expr {$side * $x}] $y]
    return $y
}

# Metal2 down to Metal5 at (x, y), 0.4 um pads on Metal3 and Metal4
proc mdac1_cmfb::stack {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    foreach layer {via2 via3 via4} {
        via $layer $x $y
    }
}

# Top plate: a TopMetal1 tab leaves the plate upwards and drops through TopVia1 onto a Metal5 island
# 0.6 um clear of the bottom plate, so no TopVia1 sits over the MIM.
proc mdac1_cmfb::top_plate {x plate_top} {
    rect metal6 [expr {$x - 0.82}] [expr {$plate_top - 1.6}] [expr {$x + 0.82}] [expr {$plate_top + 2.0}]
    rect metal5 [expr {$x - 0.31}] [expr {$plate_top + 0.6}] [expr {$x + 0.31}] [expr {$plate_top + 1.62}]
    rect via5 [expr {$x - 0.31}] [expr {$plate_top + 1.0}] [expr {$x + 0.31}] [expr {$plate_top + 1.62}]
    stack $x [expr {$plate_top + 0.8}]
}

proc mdac1_cmfb::bottom_plate {x plate_top} {
    rect metal5 [expr {$x - 0.3}] [expr {$plate_top - 0.2}] [expr {$x + 0.3}] [expr {$plate_top + 1.0}]
    stack $x [expr {$plate_top + 0.8}]
}

# Transmission-gate column at x over the switch block based at y. Phase 2 sits below the n-well, phase 1
# mirrored above it. The capacitor node runs on the left track from ystart, the phase-1 terminal leaves
# on the right track and the phase-2 terminal jogs out to a third track to pass the phase-1 gate.
proc mdac1_cmfb::column {name x y ystart net1 net2} {
    place [expr {$x - 0.49}] $y 0.98 sg13_lv_nmos ${name}_N2 \
        w 0.5 l 0.3 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    place [expr {$x - 0.8}] [expr {$y + 1.2}] 1.6 sg13_lv_pmos ${name}_P2 \
        w 1 l 0.3 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    place [expr {$x - 0.8}] [expr {$y + 3.68}] 1.6 sg13_lv_pmos ${name}_P1 \
        w 1 l 0.3 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    place [expr {$x - 0.49}] [expr {$y + 5.51}] 0.98 sg13_lv_nmos ${name}_N1 \
        w 0.5 l 0.3 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0

    set left [expr {$x - 0.34}]
    set right [expr {$x + 0.34}]
    set pass [expr {$x + 0.9}]
    foreach dy {0.62 2.01 4.55 5.94} {
        via via1 $left [expr {$y + $dy}]
        via via1 $right [expr {$y + $dy}]
    }
    rect metal2 [expr {$left - 0.1}] [expr {$ystart - 0.2}] [expr {$left + 0.1}] [expr {$y + 6.14}]
    rect metal2 [expr {$right - 0.1}] [expr {$y + 0.42}] [expr {$right + 0.1}] [expr {$y + 3.38}]
    rect metal2 [expr {$right - 0.1}] [expr {$y + 3.18}] [expr {$pass + 0.1}] [expr {$y + 3.38}]
    set bus [drop $net2 $pass]
    rect metal2 [expr {$pass - 0.1}] [expr {$y + 3.18}] [expr {$pass + 0.1}] [expr {$bus + 0.2}]
    set bus [drop $net1 $right]
    rect metal2 [expr {$right - 0.1}] [expr {$y + 4.35}] [expr {$right + 0.1}] [expr {$bus + 0.2}]
}

proc draw_mdac1_cmfb {name} {
    load $name -force
    set mdac1_cmfb::side 1
    set mdac1_cmfb::drops {}

    # FLOORPLAN
    # Coordinates are taken from the mirror axis, and rect adds the offset of the left edge. Each stack of
    # two refresh capacitors (output loop in the upper row, first-stage loop in the lower row) carries its
    # four switch columns. The sense capacitors of each loop share one bottom plate on the axis.
    set pairs {1 -18.8 2 -31.6}
    set big 11.2                       ;# Metal5 plate of a 10 um unit
    set small 9.36                     ;# Metal5 plate of an 8.16 um unit
    set row_lower 0.0
    set row_upper [expr {$small + 3.0}]
    set top_lower [expr {$row_lower + $small}]
    set top_upper [expr {$row_upper + $big}]
    set base [expr {$top_upper + 1.76}] ;# foot of the phase-2 n-channel row
    set block_top [expr {$base + 7.12}]
    set edge 36.6                      ;# half width of the switch block
    set mdac1_cmfb::xoff 37.2
    set width [expr {2 * $mdac1_cmfb::xoff}]

    set y [expr {$block_top + 0.75}]
    foreach bus {VCM VBP0 VCMFB OUT VA0 VBN0 VBN A} {
        dict set mdac1_cmfb::bus_y $bus $y
        set y [expr {$y + 0.7}]
    }
    set height [expr {$y + 0.8}]
    set port_base [expr {$height - 1.0}]

    # Column offset, row, plate, then the phase-1 and phase-2 terminals for refresh capacitors 1 and 2.
    # The bottom-plate columns sit nearest the axis to keep VCMFB and VBN short.
    set columns {
        -3.75 upper top {1 {VCM OUT} 2 {OUT VCM}}
        -1.25 lower top {1 {VA0 A} 2 {A VA0}}
        1.25 lower bottom {1 {VBN0 VBN} 2 {VBN VBN0}}
        3.75 upper bottom {1 {VBP0 VCMFB} 2 {VCMFB VBP0}}
    }

    foreach side {1 -1} tag {P N} {
        set mdac1_cmfb::side $side

        # CAPACITORS
        mdac1_cmfb::place -11.6 $row_upper $big cap_cmim CSO$tag w 10 l 10
        mdac1_cmfb::place -10.68 $row_lower $small cap_cmim CSA$tag w 8.16 l 8.16
        foreach {index xc} $pairs {
            mdac1_cmfb::place [expr {$xc - $big / 2}] $row_upper $big cap_cmim CRO$tag$index w 10 l 10
            mdac1_cmfb::place [expr {$xc - $small / 2}] $row_lower $small cap_cmim CRA$tag$index w 8.16 l 8.16
        }

        # SENSE CAPACITOR TAPS
        mdac1_cmfb::top_plate -6.0 $top_upper
        mdac1_cmfb::top_plate -4.0 $top_lower
        mdac1_cmfb::bottom_plate -1.5 $top_lower
        mdac1_cmfb::rect metal2 -6.1 [expr {$top_upper + 0.6}] -5.9 $port_base
        mdac1_cmfb::rect metal2 -4.1 [expr {$top_lower + 0.6}] -3.9 $port_base
        mdac1_cmfb::rect metal2 -1.6 [expr {$top_lower + 0.6}] -1.4 $port_base
        mdac1_cmfb::drop OUT -6.0
        mdac1_cmfb::drop A -4.0
        mdac1_cmfb::drop VBN -1.5

        # SWITCH COLUMNS
        foreach {index xc} $pairs {
            foreach {dx row plate nets} $columns {
                set x [expr {$xc + $dx}]
                set track [expr {$x - 0.34}]
                set plate_top [expr {$row eq "upper" ? $top_upper : $top_lower}]
                if {$plate eq "top"} {
                    mdac1_cmfb::top_plate $track $plate_top
                } else {
                    mdac1_cmfb::bottom_plate $track $plate_top
                }
                mdac1_cmfb::column T$tag$index$row$plate $x $base [expr {$plate_top + 0.8}] \
                    {*}[dict get $nets $index]
            }
        }
    }
    set mdac1_cmfb::side 1

    # SHARED BOTTOM PLATES
    mdac1_cmfb::rect metal5 -0.5 $row_upper 0.5 $top_upper
    mdac1_cmfb::rect metal5 -1.4 $row_lower 1.4 $top_lower
    mdac1_cmfb::bottom_plate 0.0 $top_upper
    mdac1_cmfb::rect metal2 -0.1 [expr {$top_upper + 0.6}] 0.1 $port_base
    mdac1_cmfb::drop VCMFB 0.0

    # WELL, TAPS AND GATE LINES
    set left [expr {-$edge}]
    set right $edge
    mdac1_cmfb::rect nwell [expr {$left - 0.3}] [expr {$base + 1.2}] [expr {$right + 0.3}] [expr {$base + 5.36}]
    foreach y0 [list [expr {$base - 0.56}] [expr {$base + 6.76}]] {
        set y1 [expr {$y0 + 0.36}]
        mdac1_cmfb::rect psubdiff $left $y0 $right $y1
        mdac1_cmfb::rect metal1 $left $y0 $right $y1
        mdac1_cmfb::rect psubdiffcont [expr {$left + 0.07}] [expr {$y0 + 0.1}] [expr {$right - 0.07}] [expr {$y1 - 0.1}]
    }
    mdac1_cmfb::rect nsubdiff $left [expr {$base + 3.1}] $right [expr {$base + 3.46}]
    mdac1_cmfb::rect metal1 $left [expr {$base + 3.1}] $right [expr {$base + 3.46}]
    mdac1_cmfb::rect nsubdiffcont [expr {$left + 0.07}] [expr {$base + 3.2}] [expr {$right - 0.07}] [expr {$base + 3.36}]
    set rails [dict create VSS [list [expr {$base - 0.38}] [expr {$base + 6.94}]] VDD [list [expr {$base + 3.28}]]]
    foreach {net dy} {PH2 0.13 PH2B 2.74 PH1B 3.82 PH1 6.43} {
        set y [expr {$base + $dy}]
        mdac1_cmfb::rect metal1 $left [expr {$y - 0.11}] $right [expr {$y + 0.11}]
        dict set rails $net [list $y]
    }

    # PORTS
    # In the subcircuit's order. Rails and gate lines take Metal2 straight down through the bus tracks.
    set ports {
        VDD {-9.0 9.0} VSS {-10.5 10.5} OUTP {-6.0} OUTN {6.0} AP {-4.0} AN {4.0} VBN {-1.5 1.5}
        VCMFB {0.0} VCM {-12.0} VA0 {-13.2} VBN0 {13.2} VBP0 {12.0} PH1 {-2.75} PH1B {-7.5} PH2 {2.75}
        PH2B {7.5}
    }
    set result {}
    dict for {net xs} $ports {
        set shifted {}
        foreach x $xs {
            if {[dict exists $rails $net]} {
                set drops [dict get $rails $net]
                foreach y $drops {
                    mdac1_cmfb::via via1 $x $y
                }
                set bottom [expr {[tcl::mathfunc::min {*}$drops] - 0.2}]
                mdac1_cmfb::rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $port_base
            } elseif {$net in {VCM VBP0 VA0 VBN0}} {
                set y [mdac1_cmfb::drop $net $x]
                mdac1_cmfb::rect metal2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $port_base
            }
            mdac1_cmfb::rect metal2 [expr {$x - 0.2}] $port_base [expr {$x + 0.2}] $height
            box values [format %.3fum [expr {$x + $mdac1_cmfb::xoff - 0.2}]] [format %.3fum $port_base] \
                [format %.3fum [expr {$x + $mdac1_cmfb::xoff + 0.2}]] [format %.3fum $height]
            label $net c metal2
            port make
            lappend shifted [format %.3f [expr {$x + $mdac1_cmfb::xoff}]]
        }
        dict set result $net $shifted
    }

    # BUSES
    # Each Metal3 bus runs only between its outermost drops.
    dict for {net points} $mdac1_cmfb::drops {
        set xs [lmap point $points {lindex $point 0}]
        set y [lindex $points 0 1]
        mdac1_cmfb::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }

    save $name
    return [dict create width [format %.3f $width] height [format %.3f $height] ports $result]
}
