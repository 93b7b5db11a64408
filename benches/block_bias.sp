mq_bias block bench: bias lines, buffer current and reference headroom in both modes
.param mode=1

vsupply vs 0 {vdd}
vmeter vs vcc 0
xbias vcc 0 iref mode vb1 vb2 vbb mq_bias

* reference: pmos mirror output with its output resistance, ahead of the meter
iref vs iref 20u
rref vs iref 200k

* mode pin toggles to the other mode at 200 ns
vmode mset 0 pwl(0 {mode*vdd} 200n {mode*vdd} 201n {(1-mode)*vdd})
rmode mset mode 1k

* buffer stage with its collector held near 1 V
xbuf in vbb out 0 mq_buf
rin in 0 50
rcol vs out 20

* doubler centre taps
xrct1 vb1 ct1 0 rppd w=0.5e-6 l=3.62e-6
xcct1 ct1 0 cap_cmim w=20e-6 l=20e-6
ict1 ct1 0 20u
xrct2 vb2 ct2 0 rppd w=0.5e-6 l=3.62e-6
xcct2 ct2 0 cap_cmim w=20e-6 l=20e-6
ict2 ct2 0 20u


.include ../build/netlist/mq_bias.spice
.include ../build/netlist/mq_buf.spice


.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.1n 400n
let ibuf = (v(vs)-v(out))/20
meas tran ibuf_a avg ibuf from=150n to=200n
meas tran ibuf_b avg ibuf from=350n to=400n
meas tran vb1_a avg v(vb1) from=150n to=200n
meas tran vb2_a avg v(vb2) from=150n to=200n
meas tran vbb_a avg v(vbb) from=150n to=200n
meas tran viref_a avg v(iref) from=150n to=200n
meas tran viref_b avg v(iref) from=350n to=400n
meas tran vcc_a avg v(vcc) from=150n to=200n
meas tran ibias_a avg i(vmeter) from=150n to=200n
* settle: last exit from a 2 % band on the buffer current
let band = 0.02*ibuf_b
let late = abs(ibuf-ibuf_b) gt band
meas tran tlast when late=0.5 fall=last
let ibuf_ma = ibuf_a*1000
let vb1_v = vb1_a
let vb2_v = vb2_a
let vbb_v = vbb_a
let viref_v = viref_a
let iref_headroom_v = vcc_a-viref_a
let ibias_ma = ibias_a*1000
let iref_shift_mv = abs(viref_a-viref_b)*1000
let settle_ns = (tlast-201n)*1e9
print ibuf_ma vb1_v vb2_v vbb_v viref_v iref_headroom_v ibias_ma
print iref_shift_mv settle_ns
.endc
.end
