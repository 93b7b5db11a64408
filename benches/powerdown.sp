mapquad powerdown: off with the input on from the off operating point, then a wake
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 pin_dbm=6 imb=0 toggle=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}
* at +6 dBm: off for a window, a wake held 12 ns, off again for 4 ns; at 0 dBm: a wake alone,
* held 14 ns, the mode switched into {mode} on its edge when toggle = 1
.param ten={pin_dbm>3 ? 2.3n : 1.5n} tfall={pin_dbm>3 ? 14.3n : 1}
.csparam tstop={pin_dbm>3 ? 18.3n : 15.5n}

* supply and reference
vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u

* enable and mode with 100 ps edges through 1 kohm
ben ensrc 0 v={vdd}*(min(max((time-ten)/100p,0),1)-min(max((time-tfall)/100p,0),1))
ren ensrc en 1k
bmode modesrc 0 v={vdd}*({mode}+{toggle}*(1-2*{mode})*(1-min(max((time-ten)/100p,0),1)))
rmode modesrc mode 1k

* 50 ohm source, on at 0.2 ns
bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb}
rload lo_out 0 50

* only what the figures need
.save v(lo_out) v(en) i(vvcc)
.save v(xdut.xcore.c1) v(xdut.xcore.xdbl1.e) v(xdut.xcore.c2) v(xdut.xcore.xdbl2.e) v(xdut.xcore.c3) v(xdut.xcore.xbuf.e) v(xdut.xcore.xbias.sense) v(xdut.xcore.xbias.remit) v(xdut.xcore.vb1) v(xdut.xcore.vb2)
.save v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.xbuf.b) v(xdut.xcore.xbias.rbase) v(xdut.xcore.xbias.vb1_base) v(xdut.xcore.xbias.vb2_base)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
* off with no input: the operating point
op
let pd_idle_ua = -i(vvcc)*1e6
print pd_idle_ua
tran 0.5p $&tstop 0 0.5p
let vout = v(lo_out)
let isup = -i(vvcc)
let ven = v(en)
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
* VBE-LIST-BEGIN
* doubler units: base to the common emitter e, exact where a unit is off and at its least
let vbe_xdbl1_bp = v(xdut.xcore.s1) - v(xdut.xcore.xdbl1.e)
let vbe_xdbl1_bn = v(xdut.xcore.s2) - v(xdut.xcore.xdbl1.e)
let vbe_xdbl2_bp = v(xdut.xcore.s3) - v(xdut.xcore.xdbl2.e)
let vbe_xdbl2_bn = v(xdut.xcore.s4) - v(xdut.xcore.xdbl2.e)
let vbe_xbuf_xq1 = v(xdut.xcore.xbuf.b) - v(xdut.xcore.xbuf.e)
let vbe_xbias_xqreplica = v(xdut.xcore.xbias.rbase) - v(xdut.xcore.xbias.remit)
let vbe_xbias_xqvb1 = v(xdut.xcore.xbias.vb1_base)
let vbe_xbias_xqvb2 = v(xdut.xcore.xbias.vb2_base)
* VBE-LIST-END
write powerdown.raw vout isup ven vce_xdbl1_units vce_xdbl2_units vce_xbuf_xq1 vce_xbias_xqreplica vce_xbias_xqvb1 vce_xbias_xqvb2 vbe_xdbl1_bp vbe_xdbl1_bn vbe_xdbl2_bp vbe_xdbl2_bn vbe_xbuf_xq1 vbe_xbias_xqreplica vbe_xbias_xqvb1 vbe_xbias_xqvb2
.endc
.end
