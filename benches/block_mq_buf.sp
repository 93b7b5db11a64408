mq_buf block bench: dc current in both modes, biased by the bias generator, loaded by its output network
.param mode=1

vsupply vcc 0 {vdd}
xbias vcc 0 iref en vb1 vb2 vbb pd mq_bias

* reference: pmos mirror output with its output resistance
iref vcc iref 20u

* mode pin
vmode mset 0 {mode*vdd}
rmode mset mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k

* buffer driven from the doubler's tank node, fed through its load winding
xbuf in vbb c3 0 mode mq_buf
rin in 0 50
vmeter vcc vbuf 0
xout c3 lo_out vbuf 0 mq_output
rload lo_out 0 50

* doubler centre-tap feeds, a few uA of rectified base current each
xrct1 vb1 ct1 0 rppd w=0.5e-6 l=3.62e-6
xcct1 ct1 0 cap_cmim w=20e-6 l=20e-6
ict1 ct1 0 5u
xrct2 vb2 ct2 0 rppd w=0.5e-6 l=3.62e-6
xcct2 ct2 0 cap_cmim w=20e-6 l=20e-6
ict2 ct2 0 5u

* design current of the mode in mA, as a node voltage
vdesign design 0 {2.5 + 5.5*mode}

.include ../spice/mapquad.sp
.include ../spice/passives.sp
.include ../build/netlist/mq_bias.spice
.include ../build/netlist/mq_buf.spice

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ibuf_ma = i(vmeter)*1000
let ibuf_err_pct = abs(ibuf_ma/v(design)-1)*100
let vbb_v = v(vbb)
let vce_v = v(c3)-v(xbuf.e)
print ibuf_ma ibuf_err_pct vbb_v vce_v
.endc
.end
