# common-centroid push-push pair: eight npn13G2 in two rows with end dummies, each with its
# own rsil to the bypassed self-bias node, and the mode-switched self-bias rppd
# set by the cell's script: cell, rsil_l, rsil_drop, rbias_l, rshunt_l, power_down

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $cell
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {name generator args} {
    global at_x at_y
    box values $at_x $at_y $at_x $at_y
    magic::gencell $generator $name {*}$args
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# array: six columns, 9 um pitch; columns 0 and 5 are dummies
# top row a b b a, bottom row b a a b, so both pairs share one centroid
set pitch 9.0
set y_bottom 0.0
set y_top 9.5
set order(top) {dummy bp bn bn bp dummy}
set order(bottom) {dummy bn bp bp bn dummy}
set x_last [expr {5 * $pitch}]

# base buses under each row, 0.9 um apart to keep their coupling low; bp nearer the top row's
# devices and bn nearer the bottom row's, so that each net's buses are the other's with the rows
# exchanged
proc bus_y {net row} {
    global y_top y_bottom
    if {$row eq "top"} {
        set y0 $y_top
        set near bp
    } else {
        set y0 $y_bottom
        set near bn
    }
    if {$net eq $near} {return [list [expr {$y0 - 2.0}] [expr {$y0 - 1.5}]]}
    return [list [expr {$y0 - 3.4}] [expr {$y0 - 2.9}]]
}

# buses span the active columns only, centred on the array
set bus_x1 [expr {$pitch - 1.1}]
set bus_x2 [expr {4 * $pitch + 1.1}]
set x_centre [expr {2.5 * $pitch}]

foreach row {top bottom} {
    if {$row eq "top"} {set y0 $y_top} else {set y0 $y_bottom}
    for {set column 0} {$column < 6} {incr column} {
        set x0 [expr {$column * $pitch}]
        set net [lindex $order($row) $column]
        box values $x0 $y0 $x0 $y0
        getcell npn13G2 child 0 0

        # substrate ring ties on both sides, bridged to the next column
        foreach side {-1 1} {
            set xa [expr {$x0 + $side * 2.7}]
            set xb [expr {$x0 + $side * 3.1}]
            rect psd [expr {min($xa, $xb)}] [expr {$y0 - 2.6}] [expr {max($xa, $xb)}] [expr {$y0 + 3.05}]
            rect psc [expr {min($xa, $xb) + 0.05}] [expr {$y0 - 2.5}] [expr {max($xa, $xb) - 0.05}] [expr {$y0 + 2.95}]
            rect m1 [expr {min($xa, $xb)}] [expr {$y0 - 2.6}] [expr {max($xa, $xb)}] [expr {$y0 + 3.05}]
        }
        if {$column < 5} {
            rect m1 [expr {$x0 + 3.0}] [expr {$y0 - 0.3}] [expr {$x0 + $pitch - 3.0}] [expr {$y0 + 0.3}]
        }

        if {$net eq "dummy"} {
            # collector, base and emitter to the ring ties
            rect m1 [expr {$x0 - 3.0}] [expr {$y0 + 1.01}] [expr {$x0 + 3.0}] [expr {$y0 + 1.25}]
            rect m1 [expr {$x0 - 3.0}] [expr {$y0 - 1.26}] [expr {$x0 + 3.0}] [expr {$y0 - 1.02}]
            rect m2 [expr {$x0 - 3.1}] [expr {$y0 - 0.3}] [expr {$x0 - 0.9}] [expr {$y0 + 0.3}]
            rect via1 [expr {$x0 - 3.05}] [expr {$y0 - 0.25}] [expr {$x0 - 2.75}] [expr {$y0 + 0.25}]
            continue
        }

        # collector up to the row's metal4 bus
        rect m1 [expr {$x0 - 0.9}] [expr {$y0 + 1.01}] [expr {$x0 - 0.3}] [expr {$y0 + 4.65}]
        foreach via {via1 via2 via3} {
            rect $via [expr {$x0 - 0.85}] [expr {$y0 + 4.0}] [expr {$x0 - 0.35}] [expr {$y0 + 4.6}]
        }

        # base down to its bus
        rect m1 [expr {$x0 - 0.9}] [expr {$y0 - 3.45}] [expr {$x0 - 0.3}] [expr {$y0 - 1.02}]
        lassign [bus_y $net $row] ya yb
        rect via1 [expr {$x0 - 0.85}] [expr {$ya + 0.05}] [expr {$x0 - 0.35}] [expr {$yb - 0.05}]

        # emitter on metal3 to its own resistor, above the top row and below the bottom row
        rect via2 [expr {$x0 + 0.25}] [expr {$y0 - 0.5}] [expr {$x0 + 0.75}] [expr {$y0 + 0.5}]
        set at_x $x0
        if {$row eq "top"} {
            set at_y [expr {$y0 + 5.5}]
            lassign [place r_${row}_$column sg13g2::rsil w 1 l $rsil_l bar 0 guard 0] rx1 ry1 rx2 ry2
            rect m3 [expr {$x0 + 0.2}] [expr {$y0 - 0.55}] [expr {$x0 + 0.8}] [expr {$ry1 + 0.1}]
            rect m2 [expr {$x0 + 0.07}] [expr {$ry1 - 0.6}] [expr {$x0 + 0.93}] [expr {$ry1 + 0.25}]
            rect via2 [expr {$x0 + 0.25}] [expr {$ry1 - 0.55}] [expr {$x0 + 0.75}] [expr {$ry1 + 0.05}]
            rect m2 [expr {$x0 + 0.07}] [expr {$ry2 - 0.25}] [expr {$x0 + 0.93}] [expr {$ry2 + 0.4}]
            set e_top_y [expr {$ry2 + 0.3}]
        } else {
            set at_y [expr {$y0 - $rsil_drop}]
            lassign [place r_${row}_$column sg13g2::rsil w 1 l $rsil_l bar 0 guard 0] rx1 ry1 rx2 ry2
            rect m3 [expr {$x0 + 0.2}] [expr {$ry2 - 0.1}] [expr {$x0 + 0.8}] [expr {$y0 + 0.55}]
            rect m2 [expr {$x0 + 0.07}] [expr {$ry2 - 0.25}] [expr {$x0 + 0.93}] [expr {$ry2 + 0.6}]
            rect via2 [expr {$x0 + 0.25}] [expr {$ry2 - 0.05}] [expr {$x0 + 0.75}] [expr {$ry2 + 0.55}]
            rect m2 [expr {$x0 + 0.07}] [expr {$ry1 - 0.4}] [expr {$x0 + 0.93}] [expr {$ry1 + 0.25}]
            set e_bottom_y [expr {$ry1 - 0.3}]
        }
    }

    # row buses: collector on metal4, bases on metal2
    rect m4 $bus_x1 [expr {$y0 + 3.9}] $bus_x2 [expr {$y0 + 4.7}]
    foreach net {bp bn} {
        lassign [bus_y $net $row] ya yb
        rect m2 $bus_x1 $ya $bus_x2 $yb
    }
}

# ground: ring ties of the outer columns down to a metal1 strap
rect m1 -12.0 -16.5 80.0 -15.0
foreach x [list -3.1 [expr {$x_last + 2.7}]] {
    rect m1 $x -16.5 [expr {$x + 0.4}] [expr {$y_top + 3.05}]
}

# both rows' buses joined at the array's centre: collectors on metal4, each base net on a metal3
# riser, the two risers mirror images about the centre line and of one length, each crossing the
# other net's two buses
rect m4 [expr {$x_centre - 0.4}] [expr {$y_bottom + 3.9}] [expr {$x_centre + 0.4}] [expr {$y_top + 4.7}]
set riser_top [lindex [bus_y bp top] 1]
set riser_bottom [lindex [bus_y bp bottom] 0]

# mpd (doubler one): two thick-oxide devices of four 5 um fingers, gates horizontal, one over the
# other on the centre line under the bottom row's buses, both risers across all ten strips; the
# upper device's strips read bp bn bp bn bp from the top and the lower one's the same with bp and
# bn exchanged, so each net has five strips and either device mirrors the other; each turned cell
# is 5.74 by 3.62 um, strips on a 0.83 um pitch
if {$power_down} {
    set mpd_upper_y [expr {$riser_bottom - 1.0 - 3.62}]
    set mpd_lower_y [expr {$mpd_upper_y - 0.5 - 3.62}]
    foreach {name y first} [list mpd_upper $mpd_upper_y bp mpd_lower $mpd_lower_y bn] {
        box values [expr {$x_centre - 2.87}] $y [expr {$x_centre - 2.87}] $y
        magic::gencell sg13g2::sg13_hv_nmos $name w 5 l 0.45 nf 4 guard 0 viagate 0 viasrc 0 viadrn 0
        select cell $name
        clockwise 90
        select clear
        # strips on metal1 only, counted from the top
        set other [expr {$first eq "bp" ? "bn" : "bp"}]
        for {set strip 0} {$strip < 5} {incr strip} {
            set net [expr {$strip % 2 ? $other : $first}]
            lappend strips($net) [expr {$y + 3.34 - 0.83 * $strip}]
        }
    }
    set riser_bottom [expr {$mpd_lower_y - 0.02}]
}

foreach {net offset} {bp -0.9 bn 0.9} {
    set x1 [expr {$x_centre + $offset - 0.3}]
    set x2 [expr {$x_centre + $offset + 0.3}]
    rect m3 $x1 $riser_bottom $x2 $riser_top
    foreach row {bottom top} {
        lassign [bus_y $net $row] y1 y2
        rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    if {$power_down} {
        foreach y $strips($net) {
            rect m2 $x1 [expr {$y - 0.02}] $x2 [expr {$y + 0.28}]
            rect via1 [expr {$x1 + 0.05}] [expr {$y + 0.03}] [expr {$x2 - 0.05}] [expr {$y + 0.23}]
            rect via2 [expr {$x1 + 0.05}] [expr {$y + 0.03}] [expr {$x2 - 0.05}] [expr {$y + 0.23}]
        }
    }
    # port pads on metal5, where the interstage lands from above
    foreach via {via3 via4} {
        rect $via $x1 0.4 $x2 1.4
    }
    rect m5 $x1 0.4 $x2 1.4
}

if {$power_down} {
    # gate contacts joined by a bar at each end, alongside all ten strips' ends alike, the bars
    # joined below the self-bias bus, whose metal2 the pd contact must clear; pd leaves down the
    # centre line on metal3
    set pd_y [expr {$e_bottom_y - 1.0}]
    foreach {x1 x2} {-2.92 -2.62 2.62 2.92} {
        rect m1 [expr {$x_centre + $x1}] [expr {$pd_y - 0.15}] [expr {$x_centre + $x2}] [expr {$mpd_upper_y + 3.62}]
    }
    rect m1 [expr {$x_centre - 2.92}] [expr {$pd_y - 0.15}] [expr {$x_centre + 2.92}] [expr {$pd_y + 0.15}]
    rect m2 [expr {$x_centre - 0.35}] [expr {$pd_y - 0.15}] [expr {$x_centre + 0.35}] [expr {$pd_y + 0.15}]
    rect via1 [expr {$x_centre - 0.2}] [expr {$pd_y - 0.1}] [expr {$x_centre + 0.2}] [expr {$pd_y + 0.1}]
    rect via2 [expr {$x_centre - 0.2}] [expr {$pd_y - 0.1}] [expr {$x_centre + 0.2}] [expr {$pd_y + 0.1}]
    rect m3 [expr {$x_centre - 0.2}] -16.5 [expr {$x_centre + 0.2}] [expr {$pd_y + 0.15}]
}

# self-bias node e: a metal2 bus at each resistor row, joined at both ends on metal3
set e_left_x1 -11.0
set e_right_x1 [expr {$x_last + 9.0}]
rect m2 $e_left_x1 [expr {$e_top_y - 0.4}] [expr {$e_right_x1 + 2.0}] [expr {$e_top_y + 0.4}]
rect m2 $e_left_x1 [expr {$e_bottom_y - 0.4}] [expr {$e_right_x1 + 2.0}] [expr {$e_bottom_y + 0.4}]
foreach x [list $e_left_x1 $e_right_x1] {
    rect m3 $x [expr {$e_bottom_y - 0.4}] [expr {$x + 2.0}] [expr {$e_top_y + 0.4}]
    rect via2 [expr {$x + 0.1}] [expr {$e_bottom_y - 0.3}] [expr {$x + 1.9}] [expr {$e_bottom_y + 0.3}]
    rect via2 [expr {$x + 0.1}] [expr {$e_top_y - 0.3}] [expr {$x + 1.9}] [expr {$e_top_y + 0.3}]
}

# bypass capacitor right of the array: top plate e through a via stack, bottom plate ground
set cap_x [expr {$x_last + 13.0}]
set y_mid [expr {($y_bottom + $y_top) / 2.0}]
set at_x $cap_x
set at_y [expr {$y_mid - 10.6}]
lassign [place c_bypass sg13g2::cap_cmim w 20 l 20] cx1 cy1 cx2 cy2
set ex $e_right_x1
rect m4 $ex [expr {$y_mid - 1.1}] [expr {$ex + 2.0}] [expr {$y_mid + 1.1}]
rect m5 $ex [expr {$y_mid - 1.1}] [expr {$ex + 2.0}] [expr {$y_mid + 1.1}]
rect via3 [expr {$ex + 0.2}] [expr {$y_mid - 0.9}] [expr {$ex + 1.8}] [expr {$y_mid + 0.9}]
rect via4 [expr {$ex + 0.2}] [expr {$y_mid - 0.9}] [expr {$ex + 1.8}] [expr {$y_mid + 0.9}]
rect via5 [expr {$ex + 0.25}] [expr {$y_mid - 0.85}] [expr {$ex + 1.75}] [expr {$y_mid + 0.85}]
rect m6 [expr {$ex - 0.1}] [expr {$y_mid - 1.2}] [expr {$cx1 + 5.0}] [expr {$y_mid + 1.2}]
rect m5 [expr {$cx1 + 0.5}] -16.4 [expr {$cx1 + 2.5}] [expr {$cy1 + 0.5}]
foreach layer {m2 m3 m4} {
    rect $layer [expr {$cx1 + 0.5}] -16.4 [expr {$cx1 + 2.5}] -15.1
}
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$cx1 + 0.6}] -16.3 [expr {$cx1 + 2.4}] -15.2
}

# self-bias resistors under the capacitor, their e ends on one metal3 line
set e_line_y1 -9.0
set e_line_y2 -8.3
set at_x [expr {$cx1 + 4.0}]
set at_y -11.6
lassign [place r_bias sg13g2::rppd w 2 l $rbias_l bar 0 guard 0] b1x1 b1y1 b1x2 b1y2
set at_x [expr {$b1x2 + 2.0}]
set at_y [expr {$b1y2 - $rshunt_l - 0.86}]
lassign [place r_shunt sg13g2::rppd w 2 l $rshunt_l bar 0 guard 0] b2x1 b2y1 b2x2 b2y2
rect m3 $ex $e_line_y1 [expr {$b2x2 - 0.1}] $e_line_y2
foreach {x1 x2 y2} [list $b1x1 $b1x2 $b1y2 $b2x1 $b2x2 $b2y2] {
    rect m2 [expr {$x1 + 0.1}] [expr {$y2 - 0.3}] [expr {$x2 - 0.1}] $e_line_y2
    rect via2 [expr {$x1 + 0.2}] [expr {$e_line_y1 + 0.05}] [expr {$x2 - 0.2}] [expr {$e_line_y2 - 0.05}]
}

# r_bias to ground
rect m2 [expr {$b1x1 + 0.1}] -16.2 [expr {$b1x2 - 0.1}] [expr {$b1y1 + 0.3}]
rect via1 [expr {$b1x1 + 0.2}] -16.1 [expr {$b1x2 - 0.2}] -15.4

# mode switch: two fingers of 10 um (each finger is a device to the simulator), vias drawn here so
# that drain and source straps can cross
set at_x [expr {$b2x2 + 2.5}]
set at_y -14.5
lassign [place m_switch sg13g2::sg13_lv_nmos w 10 l 0.13 nf 2 guard 1 viasrc 0 viadrn 0] mx1 my1 mx2 my2
set mx [expr {($mx1 + $mx2) / 2.0}]
set my [expr {($my1 + $my2) / 2.0}]
foreach sign {-1 1} {
    rect m1 [expr {$mx - 0.47}] [expr {$my + $sign * 5.115}] [expr {$mx + 0.47}] [expr {$my + $sign * 5.325}]
    rect m2 [expr {$mx - 0.355}] [expr {$my + $sign * 5.075}] [expr {$mx + 0.355}] [expr {$my + $sign * 5.365}]
}

# guard ring to the ground strap at its corners, clear of the gate bar
foreach {x1 x2} {-1.1 -0.79 0.79 1.1} {
    rect m1 [expr {$mx + $x1}] -15.0 [expr {$mx + $x2}] [expr {$my - 5.55}]
}

# drain to r_shunt on the left
rect via1 [expr {$mx - 0.1}] [expr {$my + 0.25}] [expr {$mx + 0.1}] [expr {$my + 0.85}]
rect m2 [expr {$mx - 2.4}] [expr {$my + 0.2}] [expr {$mx + 1.15}] [expr {$my + 0.9}]
rect m2 [expr {$mx - 2.4}] [expr {$b2y1 - 0.5}] [expr {$mx - 1.8}] [expr {$my + 0.9}]
rect m2 [expr {$b2x1 + 0.1}] [expr {$b2y1 - 0.5}] [expr {$mx - 1.8}] [expr {$b2y1 + 0.1}]
rect m2 [expr {$b2x1 + 0.1}] [expr {$b2y1 - 0.5}] [expr {$b2x2 - 0.1}] [expr {$b2y1 + 0.3}]

# sources to the guard ring on the right
foreach dx {-0.51 0.51} {
    rect via1 [expr {$mx + $dx - 0.1}] [expr {$my - 0.85}] [expr {$mx + $dx + 0.1}] [expr {$my - 0.25}]
}
rect m2 [expr {$mx - 0.65}] [expr {$my - 0.9}] [expr {$mx + 1.9}] [expr {$my - 0.2}]
rect m1 [expr {$mx + 0.94}] [expr {$my - 0.9}] [expr {$mx + 1.9}] [expr {$my - 0.2}]
rect via1 [expr {$mx + 1.5}] [expr {$my - 0.85}] [expr {$mx + 1.85}] [expr {$my - 0.25}]

# mode leaves upwards on metal2
rect m2 [expr {$mx - 0.3}] [expr {$my + 5.075}] [expr {$mx + 0.3}] [expr {$my + 7.5}]

# ports, in the schematic's order: bp and bn on their pads at the centre
set ports [list \
    bp m5 [expr {$x_centre - 1.2}] 0.4 [expr {$x_centre - 0.6}] 1.4 \
    bn m5 [expr {$x_centre + 0.6}] 0.4 [expr {$x_centre + 1.2}] 1.4 \
    c m4 $bus_x1 [expr {$y_top + 3.9}] [expr {$bus_x1 + 0.2}] [expr {$y_top + 4.7}] \
    gnd m1 -12.0 -16.5 -10.0 -15.0 \
    mode m2 [expr {$mx - 0.3}] [expr {$my + 6.9}] [expr {$mx + 0.3}] [expr {$my + 7.5}]]
if {$power_down} {
    lappend ports pd m3 [expr {$x_centre - 0.2}] -16.5 [expr {$x_centre + 0.2}] -15.9
}
foreach {name layer x1 y1 x2 y2} $ports {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
set index 1
foreach {name layer x1 y1 x2 y2} $ports {
    findlabel $name
    port make $index
    incr index
}

select top cell
gds write $cell.gds
quit -noprompt
