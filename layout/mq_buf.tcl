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

# r2: emitter rsil, 8 um wide for the current, ground end up to the ground bus
place 27.5 -19.5
magic::gencell sg13g2::rsil r2 w 8 l 9.2 bar 0 guard 0
rect m2 27.5 -9.895 35.5 -7.2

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

# emitter end of r2 up to the same plate
rect m2 27.57 -20.8 35.43 -19.205
rect via2 27.8 -20.6 35.2 -19.4
rect via3 27.8 -20.6 35.2 -19.4
rect via4 27.8 -20.6 35.2 -19.4
rect via5 28 -20.7 35 -19.5
rect m6 20 -21.5 35.7 -19.25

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
foreach {name layer x1 y1 x2 y2} {
    in m6 -9 -19 -5 -15
    vbb m1 -8 -11 -6 -10
    out m1 10 4.4 12 5.6
    gnd m2 -1 -8.8 1 -7.2
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
    incr n
}
box 20um -0.5um 21um 0.5um
label e c m3
box 20um -4.9um 21um -4.4um
label b c m1

select top cell
puts "bbox [box values]"
gds write mq_buf.gds
quit -noprompt
