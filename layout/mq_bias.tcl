gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
# the generators leave their own cell as the edit cell, so every load is followed by edit
proc open_cell {name} {
    load $name
    select top cell
    edit
    select clear
}
open_cell mq_bias
box 0 0 0 0

proc grid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return [format %.3fum [grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every pin: net -> list of {x y side layer}; side is the channel (up or down) its stub runs to,
# and a metal3 stub hops over the row to metal2 just short of the channel
set pins [dict create]
proc pin {net x y side {layer metal2}} { dict lappend ::pins $net [list [grid $x] [grid $y] $side $layer] }

# cut squares sit on a 10 nm grid, so a via box is made wide enough to hold one anywhere
proc via {layer x y} { square $layer $x $y 0.13 }

set cursor 0.0
set row_top 0.0
set row_bottom 0.0

proc advance {width gap} { set ::cursor [expr {$::cursor + $width + $gap}] }

proc extent {top bottom} {
    set ::row_top [expr {max($::row_top, $top)}]
    set ::row_bottom [expr {min($::row_bottom, $bottom)}]
}

# port label positions of a generated cell, about its own centre
set port_cache [dict create]
proc ports_of {cell} {
    if {[dict exists $::port_cache $cell]} { return [dict get $::port_cache $cell] }
    open_cell $cell
    set result [dict create]
    set index [port first]
    while {$index ne "" && $index != -1} {
        set name [port $index name]
        findlabel $name
        set values [box values]
        dict set result $name [lrange $values 0 1]
        set index [port $index next]
    }
    open_cell mq_bias
    dict set ::port_cache $cell $result
    return $result
}

# a generator cell centred on the row axis with its left edge at the cursor
proc place {generator instance parameters} {
    box [um $::cursor] 0 [um $::cursor] 0
    eval magic::gencell $generator $instance $parameters
    open_cell mq_bias
    select cell $instance
    set values [box values]
    set width [expr {[lindex $values 2] - [lindex $values 0]}]
    set height [expr {[lindex $values 3] - [lindex $values 1]}]
    move to [um $::cursor] [um [expr {-$height / 2.0}]]
    select clear
    set x [expr {$::cursor + $width / 2.0}]
    extent [expr {$height / 2.0}] [expr {-$height / 2.0}]
    set ports [ports_of [instance list celldef $instance]]
    return [list $x $width $height $ports]
}

# mos: drains and sources up, gates down from the lower gate contact, the body through the
# guard ring's upper right corner; the drain is the right-hand strip (magic then writes it first),
# or the middle one of two fingers
proc mos {instance type w l nf drain gate source body gap} {
    lassign [place sg13g2::sg13_lv_$type $instance [list w $w l $l nf $nf guard 1 topc 1 botc 1]] \
        x width height ports
    set gates {}
    dict for {name position} $ports {
        lassign $position px py
        switch -glob $name {
            G* {
                lappend gates $px
                set gy [expr {-abs($py)}]
            }
            D* - S* {
                if {$nf == 1} {
                    pin [expr {$px < 0 ? $source : $drain}] [expr {$x + $px}] $py up metal3
                } elseif {abs($px) < 0.05} {
                    pin $drain [expr {$x + $px}] $py up metal3
                } else {
                    # the generator labels one outer strip only
                    pin $source [expr {$x + $px}] $py up metal3
                    pin $source [expr {$x - $px}] $py up metal3
                }
            }
        }
    }
    set gates [lsort -real $gates]
    set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    if {[llength $gates] > 1} {
        # close the generator's notch between the gate contacts
        set left [expr {$x + [lindex $gates 0] - 0.215}]
        set right [expr {$x + [lindex $gates end] + 0.215}]
        rect metal1 $left [expr {$gy - 0.105}] $right [expr {$gy + 0.105}]
        rect metal1 $left [expr {-$gy - 0.105}] $right [expr {-$gy + 0.105}]
        foreach y [list $gy [expr {-$gy}]] {
            rect metal2 [expr {$x + [lindex $gates 0] - 0.1}] [expr {$y - 0.145}] \
                        [expr {$x + [lindex $gates end] + 0.1}] [expr {$y + 0.145}]
        }
    } else {
        # the upper gate contact is unused: grown away from the strips to metal2's minimum area
        rect metal2 [expr {$x + $gx - 0.1}] [expr {-$gy - 0.145}] [expr {$x + $gx + 0.1}] [expr {-$gy + 0.645}]
    }
    pin $gate [expr {$x + $gx}] $gy down
    set bx [expr {$x + $width / 2.0 - 0.46}]
    set by [expr {$height / 2.0 - 0.46}]
    square metal1 $bx $by 0.15
    square metal2 $bx $by 0.15
    via via1 $bx $by
    pin $body $bx $by up
    advance $width $gap
}

# a 0.5 um nmos: the generator's own gate via sits too close to its strips, so the gate leaves
# upward on metal1 and the body is the substrate under the other devices' rings
proc small_nmos {instance w l drain gate source gap} {
    lassign [place sg13g2::sg13_lv_nmos $instance \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0]] x width height ports
    dict for {name position} $ports {
        lassign $position px py
        switch -glob $name {
            D* - S* { pin [expr {$px < 0 ? $source : $drain}] [expr {$x + $px}] $py down }
            G* {
                set gx [expr {$x + $px}]
                set via [expr {$py + 0.5}]
                rect metal1 [expr {$gx - 0.215}] $py [expr {$gx + 0.215}] [expr {$via + 0.15}]
                square metal2 $gx $via 0.15
                via via1 $gx $via
                pin $gate $gx $via up
                extent [expr {$via + 0.15}] 0
            }
        }
    }
    advance $width $gap
}

# resistors as unbroken horizontal bars, one above the other from the shortest up, each started
# 1 um further right: the left ends run up past the longer bars, the right ends down past the
# shorter ones. A bar in series pieces would add each joint's end resistance (18 ohm in rsil).
proc resistor_bank {bars} {
    set bars [lsort -real -index 2 $bars]
    set count [llength $bars]
    set bottom [expr {-($count - 1)}]
    set start $::cursor
    set right $start
    set k 0
    foreach bar $bars {
        lassign $bar instance type l first last
        set y [expr {$bottom + 2.0 * $k}]
        box [um $::cursor] 0 [um $::cursor] 0
        magic::gencell sg13g2::$type $instance w 0.5 l $l bar 0 guard 0
        open_cell mq_bias
        select cell $instance
        clockwise 90
        set values [box values]
        set width [expr {[lindex $values 2] - [lindex $values 0]}]
        set height [expr {[lindex $values 3] - [lindex $values 1]}]
        set left [expr {$start + $k * 1.0}]
        move to [um $left] [um [expr {$y - $height / 2.0}]]
        select clear
        set x [expr {$left + $width / 2.0}]
        set ports [ports_of [instance list celldef $instance]]
        # a clockwise quarter turn takes (u, v) to (v, -u)
        lassign [dict get $ports R1] u v
        pin $last [expr {$x + $v}] [expr {$y - $u}] down
        lassign [dict get $ports R2] u v
        pin $first [expr {$x + $v}] [expr {$y - $u}] up
        set right [expr {max($right, $left + $width)}]
        extent [expr {$y + $height / 2.0}] [expr {$y - $height / 2.0}]
        incr k
    }
    set ::cursor [expr {$right + 1.5}]
}

# npn13G2 from the kit's library: collector and emitter up, base down
proc npn {instance collector base emitter gap} {
    set x [expr {$::cursor + 3.35}]
    box [um $x] 0 [um $x] 0
    getcell npn13G2 child 0 0
    extent 3.78 -3.33
    rect metal2 [expr {$x + 0.45}] 1.03 [expr {$x + 0.75}] 1.28
    square via1 [expr {$x + 0.6}] 1.13 0.1
    pin $collector [expr {$x + 0.6}] 1.13 up
    pin $emitter [expr {$x - 0.6}] 0 up
    rect metal2 [expr {$x - 0.15}] -1.24 [expr {$x + 0.15}] -1.04
    square via1 $x -1.14 0.1
    pin $base $x -1.14 down
    advance 6.7 $gap
}

# mim: top plate out on TopMetal1 above, bottom plate out on Metal5 below, both stacked to Metal2
proc stack {x y} {
    square via4 $x $y 0.2
    square via3 $x $y 0.2
    square via2 $x $y 0.2
}

proc mim {instance side top bottom gap} {
    lassign [place sg13g2::cap_cmim $instance [list w $side l $side]] x width height ports
    set half [expr {$height / 2.0}]
    set ty [expr {$half + 1.5}]
    rect metal6 [expr {$x - 1.0}] [expr {$half - 2.0}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
    square metal5 $x $ty 0.5
    square via5 $x $ty 0.31
    stack $x $ty
    pin $top $x $ty up
    set by [expr {-$half - 1.5}]
    rect metal5 [expr {$x - 0.5}] [expr {-$half + 0.4}] [expr {$x + 0.5}] [expr {$by - 0.5}]
    stack $x $by
    pin $bottom $x $by down
    extent [expr {$ty + 1.0}] [expr {$by - 0.5}]
    advance $width $gap
}

# nmos
mos Mref nmos 4 4 1 iref iref gnd gnd 1.0
mos Msink nmos 4 4 1 drive iref gnd gnd 1.0
small_nmos Minv_n 0.5 0.13 mode_b mode gnd 1.0
mos Memit_switch nmos 10 0.13 2 emit_trim mode_b gnd gnd 2.0

# pmos mirror, copies interleaved about the gain device; the line sources are 16 um units,
# half as many devices for the simulator to evaluate at every step
set mirror {vb1 vb2 sense vb1 sense vb2 gain vb2 sense vb1 sense vb2 vb1 sense}
set count [dict create vb1 0 vb2 0 sense 0 gain 0]
foreach role $mirror {
    set k [dict get $count $role]
    dict incr count $role
    switch $role {
        vb1 { mos Mvb1_source_$k pmos 16 0.5 1 vb1 sense vcc vcc 0 }
        vb2 { mos Mvb2_source_$k pmos 16 0.5 1 vb2 sense vcc vcc 0 }
        sense { mos Msense_$k pmos 8 0.5 1 sense sense vcc vcc 0 }
        gain { mos Mgain pmos 8 0.5 1 drive sense vcc vcc 0 }
    }
}
mos Minv_p pmos 1 0.13 1 mode_b mode vcc vcc 2.0

# the replica loop gathered beside the resistors, the risers between: rbase sees 52 kohm in
# high-output and vbb is the output of the Miller stage, so wiring on either sets a pole near
# the loop's crossover
npn Qvb1 vb1 vb1_base gnd 1.0
npn Qvb2 vb2 vb2_base gnd 2.0
mos Mout pmos 7.5 0.25 2 vbb drive vcc vcc 0
mos Mmiller_switch pmos 6 0.13 1 miller_low mode vbb vcc 2.0
mim Cmiller 10 miller_zero vbb 2.0
mim Cmiller_low 12 miller_zero miller_low 2.0
mim Cbase_bypass 6 rbase vbb 2.0
npn Qreplica sense rbase remit 1.0
mos Mbase_switch pmos 1 0.13 1 base_mid mode rbase vcc 1.0
set riser_x $cursor
set cursor [expr {$cursor + 18 * 0.7 + 1.0}]

# resistors
resistor_bank {
    {Rbase_low rppd 31 vbb base_mid}
    {Rbase_step rppd 69 rbase base_mid}
    {Rzero rppd 12 drive miller_zero}
    {Rload rppd 48 vbb gnd}
    {Rvb1_bottom rppd 15 vb1_base gnd}
    {Rvb2_bottom rppd 15 vb2_base gnd}
    {Remit_low rsil 36.2 remit emit_trim}
    {Remit_step rsil 72.4 emit_trim gnd}
    {Rvb1_level rsil 97 vb1 vb1_base}
    {Rvb2_level rsil 155 vb2 vb2_base}
}
set cursor [expr {$cursor + 1.0}]

# channels: one metal3 track a net above the row and one below, joined by a metal2 riser
# the mode lines sit between the rails, since an edge coupled into rbase decays slowly through
# the base resistor and its bypass; the loop's nets alternate with quiet ones
set nets {vcc mode mode_b gnd drive iref sense vb1_base vbb vb2_base rbase vb1 base_mid vb2
          emit_trim remit miller_zero miller_low}
set pitch 0.7
set up_base [expr {$row_top + 1.5}]
set down_base [expr {$row_bottom - 1.5}]
set hop [expr {$row_top + 0.75}]
set labelled {vcc gnd iref mode vb1 vb2 vbb drive vb1_base vb2_base}
set index 0
foreach net $nets {
    set up_y [expr {$up_base + $index * $pitch}]
    set down_y [expr {$down_base - $index * $pitch}]
    set sides [lsort -unique [lmap p [dict get $pins $net] {lindex $p 2}]]
    set xs(up) {}
    set xs(down) {}
    if {[llength $sides] == 2 || $net in $labelled} {
        set rx [expr {$riser_x + $index * $pitch}]
        set xs(up) [list $rx]
        set xs(down) [list $rx]
        rect metal2 [expr {$rx - 0.1}] [expr {$down_y - 0.2}] [expr {$rx + 0.1}] [expr {$up_y + 0.2}]
        via via2 $rx $up_y
        via via2 $rx $down_y
        set label_box($net) [list [expr {$rx - 0.1}] -0.5 [expr {$rx + 0.1}] 0.5]
    }
    foreach p [dict get $pins $net] {
        lassign $p px py side layer
        set ty [expr {$side eq "up" ? $up_y : $down_y}]
        set end [expr {$side eq "up" ? $ty + 0.2 : $ty - 0.2}]
        set start $py
        if {$layer eq "metal3"} {
            via via2 $px $py
            rect metal3 [expr {$px - 0.1}] [expr {$py - 0.2}] [expr {$px + 0.1}] [expr {$hop + 0.2}]
            via via2 $px $hop
            set start [expr {$hop - 0.2}]
        }
        rect metal2 [expr {$px - 0.1}] $start [expr {$px + 0.1}] $end
        via via2 $px $ty
        lappend xs($side) $px
    }
    foreach side {up down} ty [list $up_y $down_y] {
        if {[llength $xs($side)] == 0} continue
        set low [tcl::mathfunc::min {*}$xs($side)]
        set high [tcl::mathfunc::max {*}$xs($side)]
        rect metal3 [expr {$low - 0.3}] [expr {$ty - 0.15}] [expr {$high + 0.3}] [expr {$ty + 0.15}]
    }
    incr index
}

# ports in the schematic's order; the loop bench's break points are labelled too
set number 1
foreach net {vcc gnd iref mode vb1 vb2 vbb} {
    box {*}[lmap v $label_box($net) {um $v}]
    label $net c metal2
    findlabel $net
    port make $number
    incr number
}
foreach net {drive vb1_base vb2_base} {
    box {*}[lmap v $label_box($net) {um $v}]
    label $net c metal2
}

gds write mq_bias.gds
quit -noprompt
