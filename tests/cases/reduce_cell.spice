* a cell as Magic writes it, for tests/test_reduce.py: written for the test, not extracted
.subckt pair out in vdd gnd
X0 out in vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=4u l=0.5u pre_layout=0
X1 out in vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=4u l=0.5u pre_layout=0 m=2
X2 gnd in out gnd sg13_lv_nmos ad=3.4p pd=20u as=1.9p ps=10u w=10u l=0.13u pre_layout=0
X3 out in gnd gnd sg13_lv_nmos ad=1.9p pd=10u as=3.4p ps=20u w=10u l=0.13u pre_layout=0
X4 out in gnd gnd sg13_lv_nmos ad=3.4p pd=20u as=1.9p ps=10u w=10u l=0.13u pre_layout=0
X5 out in vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=8u l=0.5u pre_layout=0
X6 gnd gnd gnd gnd npn13g2 nx=1
X7 out gnd gnd gnd npn13g2 nx=1
X8 out in e1 gnd npn13g2 nx=1
X9 out in e2 gnd npn13g2 nx=1
X10 e1 gnd gnd rsil w=1u l=3u
X11 e2 gnd gnd rsil w=1u l=3u
Cw0 out gnd 1.5e-15
Cw1 in out 2e-16
.ends pair
.subckt other out in vdd gnd
X0 out in vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=4u l=0.5u pre_layout=0
.ends other
