* mapquad chain: 15 GHz tone in, 60 GHz out into 50 ohm
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 pin_dbm=0 imb=0 iscale=1
* the mismatch runs (imb = 1, at typical) start in their final mode with no excursion and end
* 7.1 ns in, their window 4.8 ns after the input's ramp, twice the worst settling after a drive
* step (2.37 ns); every other run takes the excursion and ends 8.9 ns in, its window 5.8 ns
* after the excursion, twice the worst settling after it (2.85 ns, ff_hot, low-power)
.param toggle={imb > 0.5 ? 0 : 1}
.csparam tstop={imb > 0.5 ? 7.1n : 8.9n}
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}

* supply and reference, exactly 20 uA (iscale sets it 10 % off for the tolerance rows)
vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref {20u*iscale}

* mode pin: with the excursion it leaves {mode} at 1 ps and switches back at 1 ns, with the input on;
* the operating point is {mode}'s, so the buffer starts near its own temperature. Through 1 kohm
* the switches' gates take about 0.5 ns to follow, so the excursion is held 1 ns
vmode modesrc 0 pwl(0 {vdd*mode} 1p {vdd*(mode+toggle*(1-2*mode))} 1n {vdd*(mode+toggle*(1-2*mode))} 1.1n {vdd*mode})
rmode modesrc mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k

* 50 ohm source, off until 0.2 ns, ramped on in 100 ps
bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb}
rload lo_out 0 50

* only what the figures need
.save v(lo_out) v(vcc) v(iref) i(vvcc) i(vref) v(src) v(rfin)
.save v(xdut.xcore.c1) v(xdut.xcore.xdbl1.e) v(xdut.xcore.c2) v(xdut.xcore.xdbl2.e) v(xdut.xcore.c3) v(xdut.xcore.xbuf.e) v(xdut.xcore.xbias.sense) v(xdut.xcore.xbias.remit) v(xdut.xcore.vb1) v(xdut.xcore.vb2)


.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p $&tstop 0 0.5p
let vout = v(lo_out)
let isup = -i(vvcc)
let pdc = v(vcc)*isup + v(iref)*(-i(vref))
let vsrc = v(src)
let vrfin = v(rfin)
* VCE-LIST-BEGIN
* doubler units: collector to the common emitter e, through each unit's rsil;
* an upper bound, tight at the collector's peak where the units are off
let vce_xdbl1_units = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
let vce_xdbl2_units = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
let vce_xbuf_xq1 = v(xdut.xcore.c3) - v(xdut.xcore.xbuf.e)
let vce_xbias_xqreplica = v(xdut.xcore.xbias.sense) - v(xdut.xcore.xbias.remit)
let vce_xbias_xqvb1 = v(xdut.xcore.vb1)
let vce_xbias_xqvb2 = v(xdut.xcore.vb2)
* VCE-LIST-END
write chain.raw vout pdc isup vsrc vrfin vce_xdbl1_units vce_xdbl2_units vce_xbuf_xq1 vce_xbias_xqreplica vce_xbias_xqvb1 vce_xbias_xqvb2
.endc
.end
