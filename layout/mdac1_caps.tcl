proc mdac1_rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc draw_mdac1_caps {name} {
    load $name -force

    # UNIT AND PITCH
    set plate 10.28                    ;# Metal5 bottom plate of a 9.08 um unit
    set pitch_x 10.88
    set pitch_y 13.28                  ;# the row gap carries two Metal4 tracks
    set top_inset 0.8                  ;# TopMetal1 over the unit's contact
    set tab 2.6                        ;# Metal5 reach of a row-end dummy's TopVia1

    # PLACEMENT
    # Rows 1 and 4 hold the p-side units, rows 2 and 3 the n-side ones, so every group's centroid is the
    # array's centre. Rows 0 and 5 and the row ends are dummies.
    set pattern {
        {}
        {BSP BFP BSP BFP}
        {BSN BFN BSN BFN}
        {BFN BSN BFN BSN}
        {BFP BSP BFP BSP}
        {}
    }
    set top_net {VSS SUMP SUMN SUMN SUMP VSS}
    set bus_x {BSP 1.9 BFP 3.2 BSN 4.5 BFN 5.8}
    set sumn_bus {7.3 9.3}
    set x0 13.8
    set vss_left 0.6
    set y0 1.0
    set xr [expr {$x0 + 5 * $pitch_x + $plate}]
    set sump_bus [list [expr {$xr + 4.5}] [expr {$xr + 6.5}]]
    set vss_x [expr {$xr + 7.6}]
    set ytop [expr {$y0 + 5 * $pitch_y + $plate}]
    set height [expr {$ytop + 6.0}]
    set width [expr {$vss_x + 1.0}]

    for {set row 0} {$row < 6} {incr row} {
        for {set col 0} {$col < 6} {incr col} {
            set x [expr {$x0 + $col * $pitch_x}]
            set y [expr {$y0 + $row * $pitch_y}]
            box values ${x}um ${y}um ${x}um ${y}um
            magic::gencell sg13g2::cap_cmim unit_${row}_${col} w 9.08 l 9.08
        }
    }

    # TOP PLATES
    # One TopMetal1 strip per row. Row-end dummies take the row's net on both plates, so LVS drops them.
    for {set row 0} {$row < 6} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set ya [expr {$y + $top_inset}]
        set yb [expr {$y + $plate - $top_inset}]
        set net [lindex $top_net $row]
        switch $net {
            SUMN { set left [lindex $sumn_bus 0]; set right [expr {$xr + $tab}] }
            SUMP { set left [expr {$x0 - $tab}]; set right [lindex $sump_bus 1] }
            VSS  { set left [expr {$x0 - $tab}]; set right [expr {$xr - $top_inset}] }
        }
        mdac1_rect metal6 $left $ya $right $yb

        # dummy plates shorted
        set ym [expr {$y + $plate / 2.0}]
        mdac1_rect metal5 [expr {$x0 - $tab}] [expr {$y + 0.6}] $x0 [expr {$y + $plate - 0.6}]
        mdac1_rect via5 [expr {$x0 - $tab + 0.5}] [expr {$ym - 0.5}] [expr {$x0 - $tab + 1.5}] [expr {$ym + 0.5}]
        if {$net eq "VSS"} {
            mdac1_rect metal5 $x0 [expr {$y + 0.6}] $xr [expr {$y + $plate - 0.6}]
            mdac1_rect metal5 [expr {$vss_left - 0.4}] [expr {$ym - 0.5}] [expr {$vss_x + 0.4}] [expr {$ym + 0.5}]
            foreach xv [list $vss_left $vss_x] {
                mdac1_rect via4 [expr {$xv - 0.3}] [expr {$ym - 0.3}] [expr {$xv + 0.3}] [expr {$ym + 0.3}]
                mdac1_rect via3 [expr {$xv - 0.3}] [expr {$ym - 0.3}] [expr {$xv + 0.3}] [expr {$ym + 0.3}]
            }
        } else {
            mdac1_rect metal5 $xr [expr {$y + 0.6}] [expr {$xr + $tab}] [expr {$y + $plate - 0.6}]
            mdac1_rect via5 [expr {$xr + $tab - 1.5}] [expr {$ym - 0.5}] [expr {$xr + $tab - 0.5}] [expr {$ym + 0.5}]
        }
    }

    # SUMMING-NODE BUSES
    set bus_bottom(SUMN) [expr {$y0 + 2 * $pitch_y + $top_inset}]
    set bus_bottom(SUMP) [expr {$y0 + $pitch_y + $top_inset}]
    foreach {net span} [list SUMN $sumn_bus SUMP $sump_bus] {
        lassign $span left right
        set xc [expr {($left + $right) / 2.0}]
        mdac1_rect metal6 $left $bus_bottom($net) $right [expr {$height - 1.2}]
        set yc [expr {$height - 2.4}]
        mdac1_rect via5 [expr {$xc - 0.5}] [expr {$yc - 0.5}] [expr {$xc + 0.5}] [expr {$yc + 0.5}]
        mdac1_rect metal5 [expr {$xc - 0.7}] [expr {$yc - 0.7}] [expr {$xc + 0.7}] [expr {$yc + 0.7}]
        foreach via {via4 via3 via2} {
            mdac1_rect $via [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] [expr {$yc + 0.3}]
        }
        mdac1_rect metal2 [expr {$xc - 0.3}] [expr {$yc - 0.3}] [expr {$xc + 0.3}] $height
        set pin($net) $xc
    }

    # BOTTOM PLATES
    # Each unit's Metal5 tab drops to its net's Metal4 track in the gap below the row. Via4 stays 0.81 um
    # from the capacitor.
    for {set row 1} {$row <= 4} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        set nets [lindex $pattern $row]
        set track([lindex $nets 0]) [expr {$y - 1.0}]
        set track([lindex $nets 1]) [expr {$y - 2.1}]
        foreach net [lrange $nets 0 1] {
            set yt $track($net)
            set last 0
            for {set col 1} {$col <= 4} {incr col} {
                if {[lindex $nets [expr {$col - 1}]] ne $net} continue
                set xc [expr {$x0 + $col * $pitch_x + $plate / 2.0}]
                mdac1_rect metal5 [expr {$xc - 0.4}] [expr {$yt - 0.4}] [expr {$xc + 0.4}] [expr {$y + 0.3}]
                mdac1_rect via4 [expr {$xc - 0.3}] [expr {$yt - 0.3}] [expr {$xc + 0.3}] [expr {$yt + 0.3}]
                set last $xc
            }
            set xb [dict get $bus_x $net]
            mdac1_rect metal4 [expr {$xb - 0.3}] [expr {$yt - 0.3}] [expr {$last + 0.3}] [expr {$yt + 0.3}]
            mdac1_rect via3 [expr {$xb - 0.3}] [expr {$yt - 0.3}] [expr {$xb + 0.3}] [expr {$yt + 0.3}]
            lappend taps($net) $yt
        }
    }
    foreach {net xb} $bus_x {
        set ylow [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.3}]
        mdac1_rect metal3 [expr {$xb - 0.2}] $ylow [expr {$xb + 0.2}] [expr {$height - 0.5}]
        mdac1_rect via2 [expr {$xb - 0.2}] [expr {$height - 0.9}] [expr {$xb + 0.2}] [expr {$height - 0.5}]
        mdac1_rect metal2 [expr {$xb - 0.2}] [expr {$height - 1.0}] [expr {$xb + 0.2}] $height
        set pin($net) $xb
    }

    # DUMMY GROUND
    # A bus on each side keeps the two summing nodes' coupling to ground equal.
    set ylow [expr {$y0 + $plate / 2.0 - 0.3}]
    foreach xv [list $vss_left $vss_x] {
        mdac1_rect metal3 [expr {$xv - 0.3}] $ylow [expr {$xv + 0.3}] [expr {$height - 0.5}]
        mdac1_rect via2 [expr {$xv - 0.2}] [expr {$height - 0.9}] [expr {$xv + 0.2}] [expr {$height - 0.5}]
        mdac1_rect metal2 [expr {$xv - 0.2}] [expr {$height - 1.0}] [expr {$xv + 0.2}] $height
    }

    # PORTS
    set ports {}
    set pin(VSS) [list $vss_left $vss_x]
    foreach net {BSP BFP BSN BFN SUMN SUMP VSS} {
        foreach xc $pin($net) {
            box values [format %.3fum [expr {$xc - 0.2}]] [format %.3fum [expr {$height - 1.0}]] \
            [format %.3fum [expr {$xc + 0.2}]] [format %.3fum $height]
            label $net c metal2
            port make
        }
        dict set ports $net $pin($net)
    }
    save $name
    return [dict create width $width height $height ports $ports]
}
