mapquad stages: the core with a metered supply for each stage, driven through its real source
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 pin_dbm=0 imb=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}

* one supply per stage, all at {vdd}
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

bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xcore vbias vdbl1 vdbl2 vbuf 0 rfin lo_out mode en iref mq_core imb={imb}
rload lo_out 0 50

* only what the figures need
.save i(vbias) i(vdbl1) i(vdbl2) i(vbuf)
.save v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(lo_out)
.save v(xcore.c1) v(xcore.xdbl1.e) v(xcore.c2) v(xcore.xdbl2.e) v(xcore.c3) v(xcore.xbuf.e) v(xcore.xbias.sense) v(xcore.xbias.remit) v(xcore.vb1) v(xcore.vb2)


.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p 7.1n 0 0.5p
let i_bias = -i(vbias)
let i_dbl1 = -i(vdbl1)
let i_dbl2 = -i(vdbl2)
let i_buf = -i(vbuf)
* stage tones: doubler one 15 to 30 GHz, doubler two 30 to 60 GHz, buffer 60 GHz
let tone_s12 = v(xcore.s1) - v(xcore.s2)
let tone_c1 = v(xcore.c1)
let tone_s34 = v(xcore.s3) - v(xcore.s4)
let tone_c2 = v(xcore.c2)
let tone_out = v(lo_out)
* each pair's bases, for the saturation check against its collector
let base_s1 = v(xcore.s1)
let base_s2 = v(xcore.s2)
let base_s3 = v(xcore.s3)
let base_s4 = v(xcore.s4)
* VCE-LIST-BEGIN
* doubler units: collector to the common emitter e, through each unit's rsil;
* an upper bound, tight at the collector's peak where the units are off
let vce_xdbl1_units = v(xcore.c1) - v(xcore.xdbl1.e)
let vce_xdbl2_units = v(xcore.c2) - v(xcore.xdbl2.e)
let vce_xbuf_xq1 = v(xcore.c3) - v(xcore.xbuf.e)
let vce_xbias_xqreplica = v(xcore.xbias.sense) - v(xcore.xbias.remit)
let vce_xbias_xqvb1 = v(xcore.vb1)
let vce_xbias_xqvb2 = v(xcore.vb2)
* VCE-LIST-END
write stages.raw i_bias i_dbl1 i_dbl2 i_buf tone_s12 tone_c1 tone_s34 tone_c2 tone_out base_s1 base_s2 base_s3 base_s4 vce_xdbl1_units vce_xdbl2_units vce_xbuf_xq1 vce_xbias_xqreplica vce_xbias_xqvb1 vce_xbias_xqvb2
.endc
.end
