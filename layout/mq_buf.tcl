gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load mq_buf

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {x y} {
    box ${x}um ${y}um ${x}um ${y}um
}

# q1: six kit npn13G2 cells in parallel (the kit gds has the one-emitter cell only), rings abutted
set pitch 6.3
set last [expr {5 * $pitch}]
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$i * $pitch}]
    place $x 0
    getcell npn13G2 child 0 0

    # collector and base straps
    rect m1 [expr {$x - 0.925}] 1.01 [expr {$x + 0.925}] 5.6
    rect m1 [expr {$x - 0.25}] -4.4 [expr {$x + 0.25}] -1.02

    # emitter plate up to the emitter bus
    rect via2 [expr {$x - 0.8}] -0.66 [expr {$x + 0.8}] 0.645
}

# substrate taps on the ring sides, brought down on metal2
# a 0.5 um tap gets one contact column only when drawn 0.3 um wide: magic's
# contact arrays have no border, so two columns would sit on the ring's edges
set taps [list [list -3.15 -2.65 0.1] [list [expr {$last + 2.65}] [expr {$last + 3.15}] 0.1]]
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$i * $pitch}]
    lappend taps [list [expr {$x + 2.65}] [expr {$x + 3.65}] 0]
}
foreach tap $taps {
    lassign $tap x1 x2 inset
    rect psc [expr {$x1 + $inset}] -2.4 [expr {$x2 - $inset}] 2.9
    rect m1 $x1 -2.5 $x2 3.0
    rect via1 [expr {$x1 + 0.05}] -2.3 [expr {$x2 - 0.05}] 2.8
    rect m2 $x1 -8.8 $x2 2.9
}

# buses: collector, base, emitter, ground
rect m1 -0.925 4.4 [expr {$last + 0.925}] 5.6
# the base bus carries only base current: narrow, for less capacitance at the input
rect m1 -12.5 -4.9 [expr {$last + 0.25}] -4.4
rect m3 -0.925 -0.785 32.425 0.77
rect m2 -3.15 -8.8 35.5 -7.2

# c2: emitter bypass, top plate on the emitter
place 0 -38
magic::gencell sg13g2::cap_cmim c2 w 25 l 25
rect via2 1 -8.6 25 -7.4
rect via3 1 -8.6 25 -7.4
rect via4 1 -8.6 25 -7.4
rect m5 0.5 -11.8 25.7 -7.2

# bypass straight down from the emitter bus, for the least inductance
rect via3 -0.8 -0.6 32.3 0.6
rect via4 -0.8 -0.6 32.3 0.6
rect via5 0 -0.6 31.5 0.6
rect m6 -1 -1 32.5 1
rect m6 2 -13.5 24 1

# the emitter's dc path, right of the array: the topmetal1 strip on to r3 and r2, whose emitter
# ends sit just under it; r3 drops straight onto the switch below it, so that hi is one short strap
set r3_x 37.5
set r2_x 49.0
set head_y -2.25
rect m6 32.5 -2.4 [expr {$r2_x + 4.2}] 1

# emitter end of a resistor: metal2 grown up from its head, a via stack to the strip
proc emitter_end {x w} {
    global head_y
    rect m2 [expr {$x + 0.07}] [expr {$head_y - 0.29}] [expr {$x + $w - 0.07}] -0.6
    foreach via {via2 via3 via4} {
        rect $via [expr {$x + 0.3}] -1.75 [expr {$x + $w - 0.3}] -0.8
    }
    rect via5 [expr {$x + 0.5}] -1.85 [expr {$x + $w - 0.5}] -0.7
    rect m6 [expr {$x - 0.2}] -2.4 [expr {$x + $w + 0.2}] 1
}

# r3: 8 um wide for the 6.6 mA that it carries in high-output
set r3_y [expr {$head_y - 9.7}]
place $r3_x $r3_y
magic::gencell sg13g2::rsil r3 w 8 l 9 bar 0 guard 0
emitter_end $r3_x 8

# r2: the low-power emitter resistor, its ground end at the bottom
set r2_y [expr {$head_y - 32.7}]
place $r2_x $r2_y
magic::gencell sg13g2::rsil r2 w 4 l 32 bar 0 guard 0
emitter_end $r2_x 4

# m1: mode switch, twenty fingers of 10 um centred under r3; its strips alternate gnd (the eleven
# with the outer two) and hi (the ten between)
set m1_x [expr {$r3_x + 4.0 - 5.61}]
set m1_top [expr {$r3_y - 1.75}]
set m1_y [expr {$m1_top - 11.36}]
place $m1_x $m1_y
magic::gencell sg13g2::sg13_lv_nmos m1 w 10 l 0.13 nf 20 guard 1 viasrc 0 viadrn 0
set strip_y1 [expr {$m1_y + 0.725}]
set strip_y2 [expr {$m1_y + 10.455}]

# gate pads joined in a metal1 and metal2 bar at each end (the generator leaves them 0.08 um apart)
foreach y [list [expr {$m1_y + 0.37}] [expr {$m1_y + 10.81}]] {
    rect m1 [expr {$m1_x + 0.55}] [expr {$y - 0.105}] [expr {$m1_x + 10.67}] [expr {$y + 0.105}]
    rect m2 [expr {$m1_x + 0.665}] [expr {$y - 0.145}] [expr {$m1_x + 10.555}] [expr {$y + 0.145}]
}

# hi: a metal3 band from r3's lower head over the strips' upper ends, vias on the hi strips only;
# gnd the same over their lower ends. metal fingers along the strips put 140 fF of wiring on hi
set hi_y1 [expr {$strip_y2 - 1.2}]
set hi_y2 [expr {$r3_y + 0.295}]
rect m2 [expr {$r3_x + 0.07}] [expr {$m1_top + 0.45}] [expr {$r3_x + 7.93}] $hi_y2
rect via2 [expr {$r3_x + 0.3}] [expr {$m1_top + 0.65}] [expr {$r3_x + 7.7}] [expr {$r3_y - 0.1}]
rect m3 [expr {$m1_x + 0.3}] $hi_y1 [expr {$m1_x + 10.92}] $r3_y
set gnd_y2 [expr {$strip_y1 + 1.2}]
set gnd_y1 [expr {$m1_y - 2.0}]
rect m3 [expr {$m1_x + 0.3}] $gnd_y1 [expr {$m1_x + 10.92}] $gnd_y2

# strips on metal1 only, each reached at one end through a metal2 pad and three vias:
# 0.66 mA a hi strip in high-output
for {set k 1} {$k <= 21} {incr k} {
    set x [expr {$m1_x + 0.51 * $k}]
    if {$k % 2 == 0} {
        set y1 [expr {$strip_y2 - 1.1}]
        set y2 [expr {$strip_y2 - 0.05}]
    } else {
        set y1 [expr {$strip_y1 + 0.05}]
        set y2 [expr {$strip_y1 + 1.1}]
    }
    rect m2 [expr {$x - 0.1}] [expr {$y1 - 0.05}] [expr {$x + 0.1}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# guard ring to the ground strap at two points of its lower side
foreach dx {1.2 10.0} {
    set x [expr {$m1_x + $dx}]
    rect m1 [expr {$x - 0.3}] [expr {$gnd_y1 + 0.2}] [expr {$x + 0.3}] $m1_y
    rect via1 [expr {$x - 0.25}] [expr {$gnd_y1 + 0.3}] [expr {$x + 0.25}] [expr {$m1_y - 0.5}]
    rect via2 [expr {$x - 0.25}] [expr {$gnd_y1 + 0.3}] [expr {$x + 0.25}] [expr {$m1_y - 0.5}]
}

# mode leaves the lower gate bar downwards on metal2, under the ground straps
set mode_x [expr {$m1_x + 5.61}]
rect m2 [expr {$mode_x - 0.3}] -38 [expr {$mode_x + 0.3}] [expr {$m1_y + 0.515}]

# ground end of r2 on a metal3 strap along the bottom
set r2_foot [expr {$r2_y + 0.295}]
rect m2 [expr {$r2_x + 0.07}] [expr {$r2_y - 1.6}] [expr {$r2_x + 3.93}] $r2_foot
rect via2 [expr {$r2_x + 0.3}] [expr {$r2_y - 1.4}] [expr {$r2_x + 3.7}] [expr {$r2_y - 0.2}]
rect m3 28 [expr {$r2_y - 1.6}] [expr {$r2_x + 4.0}] [expr {$r2_y - 0.05}]

# both ground straps up to the ground bus on a metal3 plate beside the bypass capacitor
rect m3 28 [expr {$r2_y - 1.6}] 35 -7.2
rect m3 28 $gnd_y1 [expr {$m1_x + 0.3}] [expr {$m1_y - 0.6}]
rect via2 28.2 -8.6 34.8 -7.4

# r1: rppd base feed from vbb
place -7.25 -8
magic::gencell sg13g2::rppd r1 w 0.5 l 1 bar 0 guard 0
rect m1 -7.23 -6.475 -6.77 -4.4
rect m2 -7.23 -7.995 -6.77 -7.625
rect m2 -7.23 -6.515 -6.77 -6.145
rect m1 -7.23 -10 -6.77 -7.665
rect m1 -8 -11 -6 -10

# c1: input coupling, bottom plate on the base
place -13 -23
magic::gencell sg13g2::cap_cmim c1 w 10 l 10
rect m1 -12.5 -5.6 -10.5 -4.4
rect via1 -12.4 -5.5 -10.6 -4.5
rect via2 -12.4 -5.5 -10.6 -4.5
rect via3 -12.4 -5.5 -10.6 -4.5
rect via4 -12.4 -5.5 -10.6 -4.5
rect m5 -13 -11.8 -10.5 -4.4

# ports in schematic order, and the inner nets for probes
set n 1
foreach {name layer x1 y1 x2 y2} [subst {
    in m6 -9 -19 -5 -15
    vbb m1 -8 -11 -6 -10
    out m1 10 4.4 12 5.6
    gnd m2 -1 -8.8 1 -7.2
    mode m2 [expr {$mode_x - 0.3}] -38 [expr {$mode_x + 0.3}] -37.4
}] {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
    incr n
}
box 20um -0.5um 21um 0.5um
label e c m3
box 20um -4.9um 21um -4.4um
label b c m1
box [expr {$r3_x + 3.5}]um [expr {$hi_y1 + 0.1}]um [expr {$r3_x + 4.5}]um [expr {$hi_y1 + 0.5}]um
label hi c m3

select top cell
puts "bbox [box values]"
gds write mq_buf.gds
quit -noprompt
