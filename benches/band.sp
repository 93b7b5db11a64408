mapquad band: input stepped so the output covers 57 to 64 ghz, final mode from the start
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 pin_dbm=0 imb=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3*pwr(10,pin_dbm/10))}

vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u
rref refsup iref 200k

vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k

* input on at 0.2 ns: the operating point is already the settled bias of the final mode
bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode iref mapquad imb={imb}
rload lo_out 0 50

* only what the figures need
.save v(lo_out) v(vcc) v(iref) i(vvcc) i(vref)
.save v(xdut.xcore.c1) v(xdut.xcore.xdbl1.emitter1) v(xdut.xcore.xdbl1.emitter2) v(xdut.xcore.xdbl1.emitter3) v(xdut.xcore.xdbl1.emitter4) v(xdut.xcore.xdbl1.emitter5) v(xdut.xcore.xdbl1.emitter6) v(xdut.xcore.xdbl1.emitter7) v(xdut.xcore.xdbl1.emitter8) v(xdut.xcore.c2) v(xdut.xcore.xdbl2.emitter1) v(xdut.xcore.xdbl2.emitter2) v(xdut.xcore.xdbl2.emitter3) v(xdut.xcore.xdbl2.emitter4) v(xdut.xcore.xdbl2.emitter5) v(xdut.xcore.xdbl2.emitter6) v(xdut.xcore.xdbl2.emitter7) v(xdut.xcore.xdbl2.emitter8) v(xdut.xcore.c3) v(xdut.xcore.xbuf.e) v(xdut.xcore.xbias.sense) v(xdut.xcore.xbias.remit) v(xdut.xcore.vb1) v(xdut.xcore.vb2)


.control
set num_threads=1
option method=gear reltol=1e-4 klu
compose inputs values 14.25e9 14.5e9 14.75e9 15e9 15.25e9 15.5e9 15.75e9 16e9
let step = 0
while step < 8
  let fstep = inputs[step]
  alterparam fin = $&fstep
  reset
  * 2.8 ns to settle, then the window of 15 input periods
  tran 0.5p 4n 0 0.5p
  let vout = v(lo_out)
  let isup = -i(vvcc)
  let pdc = v(vcc)*isup + v(iref)*(-i(vref))
  * VCE-LIST-BEGIN
  let vce_xdbl1_xq1 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter1)
  let vce_xdbl1_xq2 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter2)
  let vce_xdbl1_xq3 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter3)
  let vce_xdbl1_xq4 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter4)
  let vce_xdbl1_xq5 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter5)
  let vce_xdbl1_xq6 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter6)
  let vce_xdbl1_xq7 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter7)
  let vce_xdbl1_xq8 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.emitter8)
  let vce_xdbl2_xq1 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter1)
  let vce_xdbl2_xq2 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter2)
  let vce_xdbl2_xq3 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter3)
  let vce_xdbl2_xq4 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter4)
  let vce_xdbl2_xq5 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter5)
  let vce_xdbl2_xq6 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter6)
  let vce_xdbl2_xq7 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter7)
  let vce_xdbl2_xq8 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.emitter8)
  let vce_xbuf_xq1 = v(xdut.xcore.c3) - v(xdut.xcore.xbuf.e)
  let vce_xbias_xqreplica = v(xdut.xcore.xbias.sense) - v(xdut.xcore.xbias.remit)
  let vce_xbias_xqvb1 = v(xdut.xcore.vb1)
  let vce_xbias_xqvb2 = v(xdut.xcore.vb2)
  * VCE-LIST-END
  write band_{$&step}.raw vout pdc isup vce_xdbl1_xq1 vce_xdbl1_xq2 vce_xdbl1_xq3 vce_xdbl1_xq4 vce_xdbl1_xq5 vce_xdbl1_xq6 vce_xdbl1_xq7 vce_xdbl1_xq8 vce_xdbl2_xq1 vce_xdbl2_xq2 vce_xdbl2_xq3 vce_xdbl2_xq4 vce_xdbl2_xq5 vce_xdbl2_xq6 vce_xdbl2_xq7 vce_xdbl2_xq8 vce_xbuf_xq1 vce_xbias_xqreplica vce_xbias_xqvb1 vce_xbias_xqvb2
  destroy
  let step = step + 1
end
.endc
.end
