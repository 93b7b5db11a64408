mq_bias block bench: operating point, start from a supply ramp, mode toggle, wake from power-down
.param mode=1 iscale=1

* supply and reference ramp from 0 V in 100 ns; the operating point takes the dc values
vsupply vs 0 dc {vdd} pwl(0 0 100n {vdd})
vmeter vs vcc 0
xbias vcc 0 iref en vb1 vb2 vbb pd mq_bias

* reference: exactly 20 uA (iscale sets it 10 % off for the tolerance rows)
iref vs iref dc {20u*iscale} pwl(0 0 100n {20u*iscale})

* mode pin follows the supply, toggles to the other mode at 1.2 us and back at 1.35 us
vmode mset 0 dc {mode*vdd} pwl(0 0 100n {mode*vdd} 1.2u {mode*vdd} 1.2001u {(1-mode)*vdd} 1.35u {(1-mode)*vdd} 1.3501u {mode*vdd})
rmode mset mode 1k

* enable follows the supply; power-down from 1.5 us to 11.5 us
ven ensrc 0 dc {vdd} pwl(0 0 100n {vdd} 1.5u {vdd} 1.5001u 0 11.5u 0 11.5001u {vdd})
ren ensrc en 1k

* buffer stage with its collector held near 1 V
xbuf in vbb out 0 mode mq_buf
rin in 0 50
rcol vs out 20

* doubler centre-tap feeds, about 5 uA of rectified base current each, none once the lines are down
xrct1 vb1 ct1 0 rppd w=0.5e-6 l=3.62e-6
xcct1 ct1 0 cap_cmim w=20e-6 l=20e-6
rct1 ct1 0 170k
xrct2 vb2 ct2 0 rppd w=0.5e-6 l=3.62e-6
xcct2 ct2 0 cap_cmim w=20e-6 l=20e-6
rct2 ct2 0 190k

.include ../build/netlist/mq_bias.spice
.include ../build/netlist/mq_buf.spice

.control
set num_threads=1
option method=gear reltol=1e-4 klu
save vs out vb1 vb2 vbb iref vcc vmeter#branch

* operating point, no initial guess given
op
let ibuf_op = (v(vs)-v(out))/20
let vb1_op = v(vb1)
let vb2_op = v(vb2)
let vbb_op = v(vbb)
let viref_op = v(iref)
let headroom_op = v(vcc)-v(iref)
* the pmos outputs at the lines: supply less the highest of vb1, vb2 and vbb
let pmos_headroom_op = v(vcc)-max(max(v(vb1),v(vb2)),v(vbb))
let ibias_op = i(vmeter)

* start from 0 V with no solution; 1 us after the ramp, against the operating point
tran 1n 12.6u uic
let ibuf = (v(vs)-v(out))/20
meas tran ibuf_start find ibuf at=1.1u
meas tran vb1_start find v(vb1) at=1.1u
meas tran vb2_start find v(vb2) at=1.1u
meas tran ibuf_other avg ibuf from=1.3u to=1.35u
meas tran viref_other avg v(iref) from=1.3u to=1.35u

* settle: last exit from a 2 % band on the buffer current after the toggle
let band = 0.02*ibuf_other
let late = abs(ibuf-ibuf_other) gt band
meas tran tlast when late=0.5 fall=last from=1.2u to=1.35u

* power-down: the block's own supply current, then the lines 1 us after en rises
meas tran ipd avg i(vmeter) from=10u to=11.5u
meas tran vb1_wake find v(vb1) at=12.5u
meas tran vb2_wake find v(vb2) at=12.5u
meas tran vbb_wake find v(vbb) at=12.5u

let ibuf_ma = op1.ibuf_op*1000
let vb1_v = op1.vb1_op
let vb2_v = op1.vb2_op
let vbb_v = op1.vbb_op
let viref_v = op1.viref_op
let iref_headroom_v = op1.headroom_op
let pmos_headroom_v = op1.pmos_headroom_op
let ibias_ma = op1.ibias_op*1000
let iref_shift_mv = abs(op1.viref_op-viref_other)*1000
let settle_ns = (tlast-1.2u)*1e9
let start_ibuf_err_pct = abs(ibuf_start/op1.ibuf_op-1)*100
let start_vb_err_mv = max(abs(vb1_start-op1.vb1_op),abs(vb2_start-op1.vb2_op))*1000
let pd_bias_ua = ipd*1e6
let wake_lines_err_mv = max(max(abs(vb1_wake-op1.vb1_op),abs(vb2_wake-op1.vb2_op)),abs(vbb_wake-op1.vbb_op))*1000
print ibuf_ma vb1_v vb2_v vbb_v viref_v iref_headroom_v pmos_headroom_v ibias_ma
print iref_shift_mv settle_ns start_ibuf_err_pct start_vb_err_mv pd_bias_ua wake_lines_err_mv

* the buffer current with the reference exactly 20 uA, against the one with iscale
alter iref dc=20u
op
let ibuf_iref_pct = abs(op1.ibuf_op/((v(vs)-v(out))/20)-1)*100
print ibuf_iref_pct
.endc
.end
