* doubler pairs as Magic writes them, for tests/test_reduce.py: written for the test, not extracted
* mq_dbl1 with its emitters joined, so that units on one side share every net; mq_dbl2 as drawn, each unit on its own emitter
.subckt mq_dbl1 bp bn c gnd mode
X0 c bp e gnd npn13g2 nx=1
X1 c bn e gnd npn13g2 nx=1
X2 c bn e gnd npn13g2 nx=1
X3 c bp e gnd npn13g2 nx=1
X4 c bn e gnd npn13g2 nx=1
X5 c bp e gnd npn13g2 nx=1
X6 c bp e gnd npn13g2 nx=1
X7 c bn e gnd npn13g2 nx=1
X8 gnd gnd gnd gnd npn13g2 nx=1
X9 e gnd gnd rppd l=1.65u w=2u
X10 gnd mode shunt gnd sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X11 shunt mode gnd gnd sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
.ends mq_dbl1
.subckt mq_dbl2 bp bn c gnd mode
X0 c bp emitter gnd npn13g2 nx=1
X1 c bn emitter_ gnd npn13g2 nx=1
X2 c bn emitter__ gnd npn13g2 nx=1
X3 c bp emitter___ gnd npn13g2 nx=1
X4 gnd gnd gnd gnd npn13g2 nx=1
X5 emitter e gnd rsil l=5.86u w=1u
X6 emitter_ e gnd rsil l=5.86u w=1u
X7 emitter__ e gnd rsil l=5.86u w=1u
X8 emitter___ e gnd rsil l=5.86u w=1u
.ends mq_dbl2
