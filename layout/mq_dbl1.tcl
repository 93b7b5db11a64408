# mq_dbl1: doubler one, eight npn13G2 in two common-centroid rows with end dummies
# emitter resistor rsil w 1 l 5.857, self-bias rppd w 2 l 1.654 and l 3.546
set cell mq_dbl1
set rsil_l 5.857
set rbias_l 1.654
set rshunt_l 3.546
# the bottom row's resistors hang this far below the row
set rsil_drop 13.0
# mpd shorts the drive in power-down
set power_down 1

source [file join [file dirname [file normalize [info script]]] common pair.tcl]
