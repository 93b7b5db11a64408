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
.save v(xdut.xcore.c1) v(xdut.xcore.xdbl1.e) v(xdut.xcore.c2) v(xdut.xcore.xdbl2.e) v(xdut.xcore.c3) v(xdut.xcore.xbuf.e) v(xdut.xcore.xbias.buf_sense) v(xdut.xcore.xbias.buf_emitter) v(xdut.xcore.xbias.dbl1_sense) v(xdut.xcore.xbias.dbl1_emitter) v(xdut.xcore.xbias.dbl2_sense) v(xdut.xcore.xbias.dbl2_emitter)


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
  let pdc = v(vcc)*(-i(vvcc)) + v(iref)*(-i(vref))
  * VCE-LIST-BEGIN
  let vce_xdbl1_xq1 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq2 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq3 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq4 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq5 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq6 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq7 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl1_xq8 = v(xdut.xcore.c1) - v(xdut.xcore.xdbl1.e)
  let vce_xdbl2_xq1 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq2 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq3 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq4 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq5 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq6 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq7 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xdbl2_xq8 = v(xdut.xcore.c2) - v(xdut.xcore.xdbl2.e)
  let vce_xbuf_xq1 = v(xdut.xcore.c3) - v(xdut.xcore.xbuf.e)
  let vce_xbias_xqbuf_replica = v(xdut.xcore.xbias.buf_sense) - v(xdut.xcore.xbias.buf_emitter)
  let vce_xbias_xqdbl1_replica = v(xdut.xcore.xbias.dbl1_sense) - v(xdut.xcore.xbias.dbl1_emitter)
  let vce_xbias_xqdbl2_replica = v(xdut.xcore.xbias.dbl2_sense) - v(xdut.xcore.xbias.dbl2_emitter)
  * VCE-LIST-END
  write band_{$&step}.raw vout pdc vce_xdbl1_xq1 vce_xdbl1_xq2 vce_xdbl1_xq3 vce_xdbl1_xq4 vce_xdbl1_xq5 vce_xdbl1_xq6 vce_xdbl1_xq7 vce_xdbl1_xq8 vce_xdbl2_xq1 vce_xdbl2_xq2 vce_xdbl2_xq3 vce_xdbl2_xq4 vce_xdbl2_xq5 vce_xdbl2_xq6 vce_xdbl2_xq7 vce_xdbl2_xq8 vce_xbuf_xq1 vce_xbias_xqbuf_replica vce_xbias_xqdbl1_replica vce_xbias_xqdbl2_replica
  destroy
  let step = step + 1
end
.endc
.end
