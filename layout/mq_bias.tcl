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

# cut squares sit on a 10 nm grid, so a via box is made wide enough to hold one anywhere
proc via {layer x y} { square $layer $x $y 0.13 }

# two rows between three channels, the upper row upside down so that both rows turn their
# drains to the middle channel; a device is drawn in its own frame, up away from its gate
set row upper
set row_y 0.0
set dir 1
proc frame_y {y} { return [expr {$::row_y + $::dir * $y}] }
proc frect {layer x1 y1 x2 y2} { rect $layer $x1 [frame_y $y1] $x2 [frame_y $y2] }
proc fsquare {layer x y half} { square $layer $x [frame_y $y] $half }
proc fvia {layer x y} { via $layer $x [frame_y $y] }

# every pin: net -> list of {x y channel style}. A stub that passes a gate contact may not be
# metal2 (M2.b): the upper row's run on metal4, the lower row's on metal3 until clear of the row
set pins [dict create]
proc pin {net x y side {layer metal2}} {
    set up [expr {($side eq "up") == ($::dir > 0)}]
    if {$::row eq "upper"} {
        set channel [expr {$up ? "top" : "middle"}]
        set style [expr {$up && $layer ne "metal3" ? "metal2" : "metal4"}]
    } else {
        if {$up} {
            set channel middle
            set style [expr {$layer eq "metal3" ? "hop" : "metal2"}]
        } else { set channel bottom; set style metal2 }
    }
    dict lappend ::pins $net [list [grid $x] [grid [frame_y $y]] $channel $style]
}

set cursor 0.0
set extents [dict create upper {1e9 -1e9} lower {1e9 -1e9}]
proc advance {width gap} { set ::cursor [expr {$::cursor + $width + $gap}] }
proc extent {top bottom} {
    lassign [dict get $::extents $::row] low high
    foreach y [list [frame_y $top] [frame_y $bottom]] {
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    dict set ::extents $::row [list $low $high]
}

# a net in both channels of a row crosses it in a gap
set risers [dict create]
proc riser_gap {nets gap} {
    set x [expr {$::cursor + 0.35}]
    foreach net $nets {
        dict lappend ::risers $net [list [grid $x] $::row]
        set x [expr {$x + 0.7}]
    }
    advance [expr {0.7 * [llength $nets]}] $gap
}

proc turned {script} {
    set ::dir [expr {-$::dir}]
    uplevel 1 $script
    set ::dir [expr {-$::dir}]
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

# a generator cell centred on the row axis, left edge at x
proc place_at {generator instance parameters x} {
    box [um $x] [um $::row_y] [um $x] [um $::row_y]
    eval magic::gencell $generator $instance $parameters
    open_cell mq_bias
    select cell $instance
    if {$::dir < 0} { upsidedown }
    set values [box values]
    set width [expr {[lindex $values 2] - [lindex $values 0]}]
    set height [expr {[lindex $values 3] - [lindex $values 1]}]
    move to [um $x] [um [expr {$::row_y - $height / 2.0}]]
    select clear
    extent [expr {$height / 2.0}] [expr {-$height / 2.0}]
    set ports [ports_of [instance list celldef $instance]]
    return [list [expr {$x + $width / 2.0}] $width $height $ports]
}

proc place {generator instance parameters} {
    return [place_at $generator $instance $parameters $::cursor]
}

# mos: drains up, gates down. The drain is the right-hand strip and every other one from it,
# so that magic writes the drain first; the generator labels every strip but the last.
# Abutted guard rings are one body, tied where tie is set
set source_side up
proc mos {instance type w l nf drain gate source body gap {tie 1}} {
    lassign [place sg13g2::sg13_lv_$type $instance [list w $w l $l nf $nf guard 1 topc 1 botc 1]] \
        x width height ports
    set gates {}
    set strips {}
    dict for {name position} $ports {
        lassign $position px py
        switch -glob $name {
            G* {
                lappend gates $px
                set gy [expr {-abs($py)}]
            }
            D* - S* {
                lappend strips $px
                set sy $py
            }
        }
    }
    set strips [lsort -real $strips]
    if {abs([lindex $strips 0] + [lindex $strips end]) > 0.01} {
        lappend strips [expr {-[lindex $strips 0]}]
    }
    set count [llength $strips]
    for {set k 0} {$k < $count} {incr k} {
        if {($count - 1 - $k) % 2 == 0} {
            pin $drain [expr {$x + [lindex $strips $k]}] $sy up metal3
        } else {
            pin $source [expr {$x + [lindex $strips $k]}] $sy $::source_side metal3
        }
    }
    set gates [lsort -real $gates]
    set gx [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    if {[llength $gates] > 1} {
        # close the generator's notch between the gate contacts
        set left [expr {$x + [lindex $gates 0] - 0.215}]
        set right [expr {$x + [lindex $gates end] + 0.215}]
        frect metal1 $left [expr {$gy - 0.105}] $right [expr {$gy + 0.105}]
        frect metal1 $left [expr {-$gy - 0.105}] $right [expr {-$gy + 0.105}]
        foreach y [list $gy [expr {-$gy}]] {
            frect metal2 [expr {$x + [lindex $gates 0] - 0.1}] [expr {$y - 0.145}] \
                         [expr {$x + [lindex $gates end] + 0.1}] [expr {$y + 0.145}]
        }
    } else {
        # the upper gate contact is unused: grown away from the strips to metal2's minimum area
        frect metal2 [expr {$x + $gx - 0.1}] [expr {-$gy - 0.145}] [expr {$x + $gx + 0.1}] [expr {-$gy + 0.645}]
    }
    pin $gate [expr {$x + $gx}] $gy down
    if {$tie} {
        set bx [expr {$x + $width / 2.0 - 0.46}]
        set by [expr {($::source_side eq "up" ? 1 : -1) * ($height / 2.0 - 0.46)}]
        fsquare metal1 $bx $by 0.15
        fsquare metal2 $bx $by 0.15
        fvia via1 $bx $by
        pin $body $bx $by $::source_side
    }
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
                frect metal1 [expr {$gx - 0.215}] $py [expr {$gx + 0.215}] [expr {$via + 0.15}]
                fsquare metal2 $gx $via 0.15
                fvia via1 $gx $via
                pin $gate $gx $via up
                extent [expr {$via + 0.15}] 0
            }
        }
    }
    advance $width $gap
}

# resistor legs side by side, joined at alternate ends: one leg a schematic segment, or more
# where a segment is longer than the row. Each leg adds its own end resistance (18 ohm in
# rsil, 140 ohm in rppd), which the schematic's segment lengths allow for
set longest_leg 16.5
proc folded {instance type segments l first last first_side gap} {
    set legs_per [expr {int(ceil($l / $::longest_leg - 1e-9))}]
    set leg [grid [expr {$l / $legs_per}]]
    set count [expr {$segments * $legs_per}]
    set pitch 0.7
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        set name $instance
        if {$segments > 1} { append name _[expr {$k / $legs_per + 1}] }
        if {$legs_per > 1} { append name _[expr {$k % $legs_per + 1}] }
        set left [expr {$::cursor + $k * $pitch}]
        lassign [place_at sg13g2::$type $name [list w 0.5 l $leg bar 0 guard 0] $left] x width height ports
        lassign [dict get $ports R1] u top
        lassign [dict get $ports R2] u bottom
        lappend ends [list $x $top $bottom]
    }
    set side $first_side
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $ends $k] x top bottom
        if {$k == 0} {
            pin $first $x [expr {$side eq "up" ? $top : $bottom}] $side
        }
        set side [expr {$side eq "up" ? "down" : "up"}]
        if {$k == $count - 1} {
            pin $last $x [expr {$side eq "up" ? $top : $bottom}] $side
        } else {
            set next [lindex [lindex $ends [expr {$k + 1}]] 0]
            set y [expr {$side eq "up" ? $top : $bottom}]
            frect metal1 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$next + 0.2}] [expr {$y + 0.1}]
            frect metal2 [expr {$x - 0.18}] [expr {$y - 0.1}] [expr {$next + 0.18}] [expr {$y + 0.1}]
        }
    }
    advance [expr {($count - 1) * $pitch + 0.5}] $gap
}

# npn13G2 from the kit's library: collector and emitter up, base down
proc npn {instance collector base emitter gap} {
    set x [expr {$::cursor + 3.35}]
    box [um $x] [um $::row_y] [um $x] [um $::row_y]
    getcell npn13G2 child 0 0
    extent 3.78 -3.33
    frect metal2 [expr {$x + 0.45}] 1.03 [expr {$x + 0.75}] 1.28
    fsquare via1 [expr {$x + 0.6}] 1.13 0.1
    pin $collector [expr {$x + 0.6}] 1.13 up
    pin $emitter [expr {$x - 0.6}] 0 up
    frect metal2 [expr {$x - 0.15}] -1.24 [expr {$x + 0.15}] -1.04
    fsquare via1 $x -1.14 0.1
    pin $base $x -1.14 down
    advance 6.7 $gap
}

# mim: top plate out on TopMetal1 one way, bottom plate on Metal5 the other, both to metal2
proc stack {x y} {
    fsquare via4 $x $y 0.2
    fsquare via3 $x $y 0.2
    fsquare via2 $x $y 0.2
}

proc mim {instance side top bottom gap} {
    lassign [place sg13g2::cap_cmim $instance [list w $side l $side]] x width height ports
    set half [expr {$height / 2.0}]
    set ty [expr {$half + 1.5}]
    frect metal6 [expr {$x - 1.0}] [expr {$half - 2.0}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
    fsquare metal5 $x $ty 0.5
    fsquare via5 $x $ty 0.31
    stack $x $ty
    pin $top $x $ty up
    set by [expr {-$half - 1.5}]
    frect metal5 [expr {$x - 0.5}] [expr {-$half + 0.4}] [expr {$x + 0.5}] [expr {$by - 0.5}]
    stack $x $by
    pin $bottom $x $by down
    extent [expr {$ty + 1.0}] [expr {$by - 0.5}]
    advance $width $gap
}

# lower row: the doubler lines, then the replica loop under its mirror, in the order of its
# nets (remit, rbase, vbb, drive, miller_zero), so that each of its tracks is short
set row lower
set row_y 0.0
set dir 1
set cursor 0.0
npn Qvb2 vb2 vb2_base gnd 1.0
folded Rvb2_bottom rppd 1 15 gnd vb2_base up 1.0
folded Rvb2_level rsil 9 16.03 vb2 vb2_base up 1.0
folded Rvb1_level rsil 7 12.71 vb1 vb1_base up 1.0
folded Rvb1_bottom rppd 1 15 gnd vb1_base up 1.0
npn Qvb1 vb1 vb1_base gnd 2.0
mos Mline_switch nmos 2 0.13 1 lineg en lined gnd 2.0
mos Mline_off pmos 1 0.13 1 lineg en vcc vcc 2.0
folded Remit rsil 6 15.55 gnd remit up 1.0
npn Qreplica sense rbase remit 1.0
turned { mim Cbase_bypass 6 rbase vbb 2.0 }
folded Rbase rppd 3 9.48 rbase vbb down 2.0
mos Msink_switch nmos 2 0.13 1 drive en sinkd gnd 2.0
mos Mdrive_off pmos 1 0.13 1 drive en vcc vcc 1.0
mos Mout pmos 7.5 0.25 4 vcc drive vbb vcc 0.5
riser_gap {drive} 0.5
folded Rzero rppd 1 12 drive miller_zero up 2.0
turned { mim Cmiller 11.5 miller_zero vbb 2.0 }
mos Mvbb_off nmos 2 0.13 1 vbb pd gnd gnd 2.0
folded Rload rppd 4 11.79 vbb gnd up 2.0
mos Minv_p pmos 1 0.13 1 pd en vcc vcc 2.0
turned { small_nmos Minv_n 0.5 0.13 pd en gnd 0.5 }
riser_gap {pd} 0

# one metal3 track a net, listed outward from the row (the middle channel from the lower
# row up), "-" a free track. The loop's nets lie beside quiet ones or none, sense and drive
# nearest the mirror; drive is kept from vbb, where coupling would bypass the zero resistor
set channels [dict create \
    top {vcc gnd sense lineg iref} \
    middle {vbb gnd remit vcc pd iref sinkd lined lineg vb1 vb2 drive - sense} \
    bottom {rbase vb2_base drive vb1_base miller_zero en pd}]
set pitch 0.7
lassign [dict get $extents lower] lower_bottom lower_top
set hop [expr {$lower_top + 0.75}]
set middle_base [expr {$lower_top + 1.5}]
set middle_count [llength [dict get $channels middle]]
set upper_half 4.9
set upper_y [expr {$middle_base + ($middle_count - 1) * $pitch + 1.5 + $upper_half}]

# upper row: the line sources about their reference, the copies of the 20 uA reference, and
# the replica mirror over the loop, gain copies in the middle. Sources go to the top channel,
# so that no supply stub runs beside a drain's
proc group {roles script} {
    set count [llength $roles]
    set index 0
    foreach role $roles {
        uplevel 1 [list set role $role]
        uplevel 1 [list set tie [expr {$index == 0 || $index == $count - 1}]]
        uplevel 1 $script
        incr index
    }
}
set row upper
set row_y $upper_y
set dir -1
set cursor 0.0
set source_side down
group {1 2 2 1 1 ref 2 1 2 2 1} {
    switch $role {
        1 { mos Mvb1_source_[incr vb1_count] pmos 7.6 0.2 1 vb1 lineg vcc vcc 0 $tie }
        2 { mos Mvb2_source_[incr vb2_count] pmos 7.6 0.2 1 vb2 lineg vcc vcc 0 $tie }
        ref { mos Mline_ref pmos 7.6 0.2 1 lineg lineg vcc vcc 0 $tie }
    }
}
advance 0 1.0
riser_gap {lineg vcc} 1.0
group {line sink ref sink line} {
    switch $role {
        line { mos Mline_sink_[incr line_count] nmos 4 4 1 lined iref gnd gnd 0 $tie }
        sink { mos Msink_[incr sink_count] nmos 4 4 1 sinkd iref gnd gnd 0 $tie }
        ref { mos Mref nmos 4 4 1 iref iref gnd gnd 0 $tie }
    }
}
advance 0 1.0
riser_gap {gnd iref sense} 1.0
group {s s s s s g g g s s s s s} {
    switch $role {
        s { mos Msense_[incr sense_count] pmos 4 0.5 1 sense sense vcc vcc 0 $tie }
        g { mos Mgain_[incr gain_count] pmos 4 0.5 1 drive sense vcc vcc 0 $tie }
    }
}
lassign [dict get $extents upper] upper_bottom upper_top
if {$upper_bottom < $middle_base + ($middle_count - 1) * $pitch + 1.0} {
    error "upper row reaches into the middle channel"
}

set track_y [dict create]
set index 0
foreach net [dict get $channels top] {
    if {$net ne "-"} { dict set track_y top,$net [expr {$upper_top + 1.5 + $index * $pitch}] }
    incr index
}
set index 0
foreach net [dict get $channels middle] {
    if {$net ne "-"} { dict set track_y middle,$net [expr {$middle_base + $index * $pitch}] }
    incr index
}
set index 0
foreach net [dict get $channels bottom] {
    if {$net ne "-"} { dict set track_y bottom,$net [expr {$lower_bottom - 1.5 - $index * $pitch}] }
    incr index
}

set reach [dict create]
proc reach {channel net x} {
    if {![dict exists $::track_y $channel,$net]} { error "$net has no track in the $channel channel" }
    dict lappend ::reach $channel,$net $x
}
dict for {net list} $pins {
    foreach p $list {
        lassign $p px py channel style
        reach $channel $net $px
        set ty [dict get $track_y $channel,$net]
        set end [expr {$ty > $py ? $ty + 0.2 : $ty - 0.2}]
        switch $style {
            metal2 {
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] $end
                via via2 $px $ty
            }
            hop {
                via via2 $px $py
                rect metal3 [expr {$px - 0.1}] [expr {$py - 0.2}] [expr {$px + 0.1}] [expr {$hop + 0.2}]
                via via2 $px $hop
                rect metal2 [expr {$px - 0.1}] [expr {$hop - 0.2}] [expr {$px + 0.1}] $end
                via via2 $px $ty
            }
            metal4 {
                # pads for minimum area and the vias' end enclosure
                foreach layer {metal2 metal3} {
                    rect $layer [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.3}]
                }
                via via2 $px $py
                via via3 $px $py
                set back [expr {$ty > $py ? $py - 0.2 : $py + 0.2}]
                rect metal4 [expr {$px - 0.1}] $back [expr {$px + 0.1}] $end
                via via3 $px $ty
            }
        }
    }
}
dict for {net list} $risers {
    foreach r $list {
        lassign $r rx where
        if {$where eq "upper"} {
            set ends {top middle}
            set layer metal4
            set cut via3
        } else {
            set ends {middle bottom}
            set layer metal2
            set cut via2
        }
        set ys {}
        foreach channel $ends {
            reach $channel $net $rx
            lappend ys [dict get $track_y $channel,$net]
            via $cut $rx [lindex $ys end]
        }
        rect $layer [expr {$rx - 0.1}] [expr {[lindex $ys 1] - 0.2}] [expr {$rx + 0.1}] [expr {[lindex $ys 0] + 0.2}]
    }
}
dict for {key xs} $reach {
    lassign [split $key ,] channel net
    set ty [dict get $track_y $key]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect metal3 [expr {$low - 0.3}] [expr {$ty - 0.15}] [expr {$high + 0.3}] [expr {$ty + 0.15}]
    if {![info exists label_at($net)]} { set label_at($net) [list $low $ty] }
}
dict for {key y} $track_y {
    if {![dict exists $reach $key]} { error "track $key is empty" }
}
foreach net [lsort -unique [lmap key [dict keys $reach] {lindex [split $key ,] 1}]] {
    set spans [llength [dict keys $reach *,$net]]
    set joins [expr {[dict exists $risers $net] ? [llength [dict get $risers $net]] : 0}]
    if {$spans != $joins + 1} { error "$net reaches $spans channels with $joins risers" }
}

# ports in the schematic's order, and the nets that the benches probe or break
proc mark {net} {
    lassign $::label_at($net) x y
    rect metal3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c metal3
}
set number 1
foreach net {vcc gnd iref en vb1 vb2 vbb pd} {
    mark $net
    findlabel $net
    port make $number
    incr number
}
foreach net {drive sense lineg rbase remit miller_zero vb1_base vb2_base} {
    mark $net
}

gds write mq_bias.gds
quit -noprompt
