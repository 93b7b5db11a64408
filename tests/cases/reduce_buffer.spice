* a buffer as Magic would write six kit npn13G2 cells in parallel, for tests/test_reduce.py: written for the test, not extracted
.subckt mq_buf in vbb out gnd
X0 b vbb gnd rppd l=1u w=0.5u
X1 gnd e gnd rsil l=9.2u w=8u
X2 out b e gnd npn13g2 nx=1
X3 out b e gnd npn13g2 nx=1
X4 out b e gnd npn13g2 nx=1
X5 out b e gnd npn13g2 nx=1
X6 out b e gnd npn13g2 nx=1
X7 out b e gnd npn13g2 nx=1
Cw0 b e 1.6e-15
.ends mq_buf
