mq_dbl2 block bench: supply current of doubler two at 0 dBm in, driven through doubler one and loaded by its tank and the buffer
.include ../spice/mapquad.sp
.include ../spice/passives.sp
.include ../build/netlist/mq_bias.spice
.include ../build/netlist/mq_dbl1.spice
.include ../build/netlist/mq_buf.spice

.param mode=1 pin_dbm=0 imb=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}

* the core's stages, doubler two's tank on its own metered supply
vbias vbias 0 {vdd}
vdbl1 vdbl1 0 {vdd}
vdbl2 vdbl2 0 {vdd}
vbuf vbuf 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u
vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias vbias 0 iref en vb1 vb2 vbb pd mq_bias

* 50 ohm source, ramped in over 100 ps
bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-1n)/100p, 0), 1)
rsrc src rfin 50

xin rfin s1 s2 vb1 0 mq_input imb={imb}
xdrive s1 s2 c1 0 mode pd mq_dbl1
xmid c1 s3 s4 vb2 vdbl1 0 mq_interstage imb={imb}
xdut s3 s4 c2 0 mode mq_dbl2
xtank c2 vdbl2 0 mq_tank
xbuf c2 vbb c3 0 mode mq_buf
xout c3 lo_out vbuf 0 mq_output
rload lo_out 0 50

.save i(vdbl2) v(c2)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p 4n 0 0.5p
let idbl = -i(vdbl2)
meas tran idbl_avg avg idbl from=3n to=4n
meas tran vc_max max v(c2) from=3n to=4n
let idbl2_ma = idbl_avg*1000
print idbl2_ma vc_max
.endc
.end
