v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {q1-q4 on bp, q5-q8 on bn} 160 -580 0 0 0.25 0.25 {}
T {unit nx=1 devices, one mismatch draw each} 160 -550 0 0 0.25 0.25 {}
T {collectors summed: push-push} 960 -580 0 0 0.25 0.25 {}
T {0.6 pf emitter bypass} 1700 -200 0 0 0.25 0.25 {}
T {128 ohm emitter self-bias, holds dc growth under drive} 1880 -200 0 0 0.25 0.25 {}
N 220 -430 220 -480 {lab=c}
N 180 -400 150 -400 {lab=bp}
N 220 -400 250 -400 {lab=gnd}
N 220 -370 220 -320 {lab=e}
N 420 -430 420 -480 {lab=c}
N 380 -400 350 -400 {lab=bp}
N 420 -400 450 -400 {lab=gnd}
N 420 -370 420 -320 {lab=e}
N 620 -430 620 -480 {lab=c}
N 580 -400 550 -400 {lab=bp}
N 620 -400 650 -400 {lab=gnd}
N 620 -370 620 -320 {lab=e}
N 820 -430 820 -480 {lab=c}
N 780 -400 750 -400 {lab=bp}
N 820 -400 850 -400 {lab=gnd}
N 820 -370 820 -320 {lab=e}
N 1020 -430 1020 -480 {lab=c}
N 980 -400 950 -400 {lab=bn}
N 1020 -400 1050 -400 {lab=gnd}
N 1020 -370 1020 -320 {lab=e}
N 1220 -430 1220 -480 {lab=c}
N 1180 -400 1150 -400 {lab=bn}
N 1220 -400 1250 -400 {lab=gnd}
N 1220 -370 1220 -320 {lab=e}
N 1420 -430 1420 -480 {lab=c}
N 1380 -400 1350 -400 {lab=bn}
N 1420 -400 1450 -400 {lab=gnd}
N 1420 -370 1420 -320 {lab=e}
N 1620 -430 1620 -480 {lab=c}
N 1580 -400 1550 -400 {lab=bn}
N 1620 -400 1650 -400 {lab=gnd}
N 1620 -370 1620 -320 {lab=e}
N 220 -480 420 -480 {lab=c}
N 420 -480 620 -480 {lab=c}
N 620 -480 820 -480 {lab=c}
N 820 -480 1020 -480 {lab=c}
N 1020 -480 1220 -480 {lab=c}
N 1220 -480 1420 -480 {lab=c}
N 1420 -480 1620 -480 {lab=c}
N 1620 -480 2020 -480 {lab=c}
N 220 -320 420 -320 {lab=e}
N 420 -320 620 -320 {lab=e}
N 620 -320 820 -320 {lab=e}
N 820 -320 1020 -320 {lab=e}
N 1020 -320 1220 -320 {lab=e}
N 1220 -320 1420 -320 {lab=e}
N 1420 -320 1620 -320 {lab=e}
N 1620 -320 1760 -320 {lab=e}
N 1760 -320 1900 -320 {lab=e}
N 220 -320 160 -320 {lab=e}
N 1900 -260 1900 -220 {lab=gnd}
N 1760 -260 1760 -220 {lab=gnd}
N 1760 -220 1900 -220 {lab=gnd}
N 1900 -220 2020 -220 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 150 -400 0 0 {name=l1 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l3 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 450 -400 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 550 -400 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 650 -400 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 750 -400 0 0 {name=l7 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 850 -400 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 -400 0 0 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1050 -400 0 1 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1150 -400 0 0 {name=l11 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1250 -400 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=q7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1350 -400 0 0 {name=l13 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1450 -400 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=q8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1550 -400 0 0 {name=l15 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1650 -400 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {devices/opin.sym} 2020 -480 0 0 {name=p3 lab=c}
C {devices/lab_pin.sym} 160 -320 0 0 {name=l17 sig_type=std_logic lab=e}
C {sg13g2_pr/rsil.sym} 1900 -290 0 0 {name=r1
w=4e-6
l=72e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1760 -290 0 0 {name=c1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {devices/iopin.sym} 2020 -220 0 0 {name=p4 lab=gnd}
C {devices/ipin.sym} 80 -600 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 80 -560 0 0 {name=p2 lab=bn}
