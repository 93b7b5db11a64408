mapquad settle: 0 dBm at 15 GHz; mode to high-output at 6 ns and back to low-power at 16 ns
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param imb=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3)}

vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u

vmode modesrc 0 pwl(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0)
rmode modesrc mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k

bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-0.2n)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb}
rload lo_out 0 50

* only what the figures need
.save v(lo_out)


.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p 26n 0 0.5p
let vout = v(lo_out)
write settle.raw vout
.endc
.end
