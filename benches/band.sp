mapquad band: input stepped so the output covers 57 to 64 GHz, final mode from the start
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 pin_dbm=0 imb=0
* eight inputs in one record, each held until its window ends: the first to 6.3 ns, its window
* starting 5 ns after the input reaches full drive, twice the worst settling after a drive step;
* the others 2 ns, 1 ns to settle and about 1 ns of window; the phase runs on without a jump
.param f0=14.25g f1=14.5g f2=14.75g f3=15g f4=15.25g f5=15.5g f6=15.75g f7=16g
.param first=6.3n step=2n
.param s1={first} s2={first+step} s3={first+2*step} s4={first+3*step}
.param s5={first+4*step} s6={first+5*step} s7={first+6*step}
.param p1={6.283185307*f0*s1}
.param p2={p1+6.283185307*f1*step} p3={p2+6.283185307*f2*step} p4={p3+6.283185307*f3*step}
.param p5={p4+6.283185307*f4*step} p6={p5+6.283185307*f5*step} p7={p6+6.283185307*f6*step}
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}

vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u

vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k

* input on at 0.2 ns: the operating point is already the settled bias of the final mode
bsrc src 0 v={vpeak}*sin(time<s1 ? 6.283185307*f0*time : (time<s2 ? p1+6.283185307*f1*(time-s1) : (time<s3 ? p2+6.283185307*f2*(time-s2) : (time<s4 ? p3+6.283185307*f3*(time-s3) : (time<s5 ? p4+6.283185307*f4*(time-s4) : (time<s6 ? p5+6.283185307*f5*(time-s5) : (time<s7 ? p6+6.283185307*f6*(time-s6) : p7+6.283185307*f7*(time-s7))))))))*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb}
rload lo_out 0 50

* only what the figures need
.save v(lo_out) v(vcc) v(iref) i(vvcc) i(vref)
.save v(xdut.xcore.c1) v(xdut.xcore.xdbl1.e) v(xdut.xcore.c2) v(xdut.xcore.xdbl2.e) v(xdut.xcore.c3) v(xdut.xcore.xbuf.e) v(xdut.xcore.xbias.sense) v(xdut.xcore.xbias.remit) v(xdut.xcore.vb1) v(xdut.xcore.vb2)


.control
set num_threads=1
option method=gear reltol=1e-4 klu
* first + 7 steps
tran 0.5p 20.3n 0 0.5p
let vout = v(lo_out)
let isup = -i(vvcc)
let pdc = v(vcc)*isup + v(iref)*(-i(vref))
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
write band.raw vout pdc isup vce_xdbl1_units vce_xdbl2_units vce_xbuf_xq1 vce_xbias_xqreplica vce_xbias_xqvb1 vce_xbias_xqvb2
.endc
.end
