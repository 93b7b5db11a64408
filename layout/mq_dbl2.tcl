# mq_dbl2: doubler two, eight npn13G2 in two common-centroid rows with end dummies
# emitter resistor rsil w 1 l 3.0, self-bias rppd w 2 l 1.354 and l 1.995
set cell mq_dbl2
set rsil_l 3.0
set rbias_l 1.354
set rshunt_l 1.995
# the bottom row's resistors hang this far below the row
set rsil_drop [expr {7.15 + $rsil_l}]
set power_down 0

source [file join [file dirname [file normalize [info script]]] common pair.tcl]
