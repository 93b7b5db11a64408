mapquad quiet: a 1 ns burst at 0 dBm, then silence; whatever the output still carries is oscillation
.include ../spice/mapquad.sp
.include ../spice/passives.sp

.param mode=1 imb=0
.param fin=15g
.param vpeak={2*sqrt(2*50*1e-3)}

vvcc vcc 0 {vdd}
vref refsup 0 {vdd}
iref refsup iref 20u

vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k
* enable pin, held on
ven ensrc 0 {vdd}
ren ensrc en 1k

* burst from 1 ns to 2 ns with 100 ps ramps
bsrc src 0 v={vpeak}*sin(6.283185307*fin*time)*min(max((time-1n)/100p, 0), 1)*min(max((2.1n-time)/100p, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb}
rload lo_out 0 50
* small-signal output match at the bias point: 1 A into lo_out, against the 50 ohm load
iout 0 lo_out dc 0 ac 1

* only what the figures need
.save v(lo_out)


.control
set num_threads=1
* the bias point on ngspice's own sparse solver: with KLU it met a singular matrix at ss_cold
* in high-output and fell back to the pseudo-transient operating point, which the post refuses
option method=gear reltol=1e-4 sparse
ac lin 1 60g 60g
let zout = 1/(1/v(lo_out)-1/50)
let rl_out_db = -20*log10(abs((zout-50)/(zout+50)))
print rl_out_db
option klu
tran 0.5p 25n 0 0.5p
let vout = v(lo_out)
write quiet.raw vout
.endc
.end
