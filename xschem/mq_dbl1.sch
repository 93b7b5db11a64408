v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {q1-q4 on bp, q5-q8 on bn} 160 -640 0 0 0.25 0.25 {}
T {unit nx=1 devices, one mismatch draw each} 160 -610 0 0 0.25 0.25 {}
T {collectors summed: push-push} 960 -640 0 0 0.25 0.25 {}
T {self-bias node e: vb + va - ve = vbe(peak) + d, d = 60 mV at the 1.2 mA unit peak} 160 -100 0 0 0.25 0.25 {}
T {rsil degeneration tracks vt (tc +3100 ppm/K), so the pulse shape holds with temperature} 160 -70 0 0 0.25 0.25 {}
T {high-output: 250 || (496 + 35 switch) = 170 ohm, 2.0 mA; low-power: 250 ohm, 1.5 mA} 160 -40 0 0 0.25 0.25 {}
T {0.6 pF bypass: the node holds its dc level over a 15 GHz cycle} 160 -10 0 0 0.25 0.25 {}
N 220 -430 220 -480 {lab=c}
N 180 -400 150 -400 {lab=bp}
N 220 -400 250 -400 {lab=gnd}
N 220 -370 220 -360 {lab=emitter1}
N 220 -360 220 -350 {lab=emitter1}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l1 sig_type=std_logic lab=emitter1}
N 220 -290 220 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=q1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 150 -400 0 0 {name=l2 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 220 -320 0 0 {name=rd1
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
T {50 ohm each: conduction in volts} 240 -330 0 0 0.25 0.25 {}
N 420 -430 420 -480 {lab=c}
N 380 -400 350 -400 {lab=bp}
N 420 -400 450 -400 {lab=gnd}
N 420 -370 420 -360 {lab=emitter2}
N 420 -360 420 -350 {lab=emitter2}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l4 sig_type=std_logic lab=emitter2}
N 420 -290 420 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=q2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l5 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 450 -400 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 420 -320 0 0 {name=rd2
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 620 -430 620 -480 {lab=c}
N 580 -400 550 -400 {lab=bp}
N 620 -400 650 -400 {lab=gnd}
N 620 -370 620 -360 {lab=emitter3}
N 620 -360 620 -350 {lab=emitter3}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l7 sig_type=std_logic lab=emitter3}
N 620 -290 620 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=q3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 550 -400 0 0 {name=l8 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 650 -400 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 620 -320 0 0 {name=rd3
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 820 -430 820 -480 {lab=c}
N 780 -400 750 -400 {lab=bp}
N 820 -400 850 -400 {lab=gnd}
N 820 -370 820 -360 {lab=emitter4}
N 820 -360 820 -350 {lab=emitter4}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l10 sig_type=std_logic lab=emitter4}
N 820 -290 820 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=q4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 750 -400 0 0 {name=l11 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 850 -400 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 820 -320 0 0 {name=rd4
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1020 -430 1020 -480 {lab=c}
N 980 -400 950 -400 {lab=bn}
N 1020 -400 1050 -400 {lab=gnd}
N 1020 -370 1020 -360 {lab=emitter5}
N 1020 -360 1020 -350 {lab=emitter5}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l13 sig_type=std_logic lab=emitter5}
N 1020 -290 1020 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=q5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 950 -400 0 0 {name=l14 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1050 -400 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1020 -320 0 0 {name=rd5
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1220 -430 1220 -480 {lab=c}
N 1180 -400 1150 -400 {lab=bn}
N 1220 -400 1250 -400 {lab=gnd}
N 1220 -370 1220 -360 {lab=emitter6}
N 1220 -360 1220 -350 {lab=emitter6}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l16 sig_type=std_logic lab=emitter6}
N 1220 -290 1220 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 1200 -400 0 0 {name=q6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1150 -400 0 0 {name=l17 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1250 -400 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1220 -320 0 0 {name=rd6
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1420 -430 1420 -480 {lab=c}
N 1380 -400 1350 -400 {lab=bn}
N 1420 -400 1450 -400 {lab=gnd}
N 1420 -370 1420 -360 {lab=emitter7}
N 1420 -360 1420 -350 {lab=emitter7}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l19 sig_type=std_logic lab=emitter7}
N 1420 -290 1420 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=q7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1350 -400 0 0 {name=l20 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1450 -400 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1420 -320 0 0 {name=rd7
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 1620 -430 1620 -480 {lab=c}
N 1580 -400 1550 -400 {lab=bn}
N 1620 -400 1650 -400 {lab=gnd}
N 1620 -370 1620 -360 {lab=emitter8}
N 1620 -360 1620 -350 {lab=emitter8}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l22 sig_type=std_logic lab=emitter8}
N 1620 -290 1620 -250 {lab=e}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 0 {name=q8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1550 -400 0 0 {name=l23 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1650 -400 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 1620 -320 0 0 {name=rd8
w=1e-6
l=5.857e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
N 220 -480 420 -480 {lab=c}
N 220 -250 420 -250 {lab=e}
N 420 -480 620 -480 {lab=c}
N 420 -250 620 -250 {lab=e}
N 620 -480 820 -480 {lab=c}
N 620 -250 820 -250 {lab=e}
N 820 -480 1020 -480 {lab=c}
N 820 -250 1020 -250 {lab=e}
N 1020 -480 1220 -480 {lab=c}
N 1020 -250 1220 -250 {lab=e}
N 1220 -480 1420 -480 {lab=c}
N 1220 -250 1420 -250 {lab=e}
N 1420 -480 1620 -480 {lab=c}
N 1420 -250 1620 -250 {lab=e}
N 1620 -480 2020 -480 {lab=c}
N 1620 -250 1760 -250 {lab=e}
N 1760 -250 1900 -250 {lab=e}
N 200 -250 220 -250 {lab=e}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l25 sig_type=std_logic lab=e}
N 1760 -250 1760 -230 {lab=e}
N 1900 -250 1900 -230 {lab=e}
N 1760 -170 1760 -150 {lab=gnd}
N 1900 -170 1900 -150 {lab=gnd}
N 1760 -150 2020 -150 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 -200 0 0 {name=c1
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=r1
w=2e-6
l=1.654e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
T {250 ohm self-bias, low-power} 1940 -250 0 0 0.25 0.25 {}
T {rppd: low tc, sets the dc current in volts} 1940 -225 0 0 0.25 0.25 {}
N 1900 -250 2100 -250 {lab=e}
N 2100 -250 2100 -230 {lab=e}
N 2100 -170 2100 -155 {lab=shunt}
N 2100 -155 2100 -140 {lab=shunt}
C {devices/lab_pin.sym} 2100 -155 0 1 {name=l26 sig_type=std_logic lab=shunt}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=r2
w=2e-6
l=3.546e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
T {496 ohm added in high-output} 2140 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -110 0 0 {name=m1 w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch on in high-output} 2140 -120 0 0 0.25 0.25 {}
N 2100 -80 2100 -50 {lab=gnd}
N 2100 -110 2130 -110 {lab=gnd}
N 2060 -110 2030 -110 {lab=mode}
C {devices/lab_pin.sym} 2130 -110 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2030 -110 0 0 {name=l28 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 2100 -50 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {devices/ipin.sym} 80 -580 0 0 {name=p5 lab=mode}
C {devices/opin.sym} 2020 -480 0 0 {name=p3 lab=c}
C {devices/iopin.sym} 2020 -150 0 0 {name=p4 lab=gnd}
C {devices/ipin.sym} 80 -660 0 0 {name=p1 lab=bp}
C {devices/ipin.sym} 80 -620 0 0 {name=p2 lab=bn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -400 0 0 {name=mpd w=20u l=0.45u ng=4 m=2 model=sg13_hv_nmos spiceprefix=X}
T {shorts the drive in power-down: no rectified current with the input on} 2540 -440 0 0 0.25 0.25 {}
T {thick oxide: in operation a base peaks at 1.64 V over the off gate, past the lv card's 1.6 V} 2540 -415 0 0 0.25 0.25 {}
T {40 um: 0.8 uA drawn in power-down at +6 dBm, ss_hot; 20 um drew 4.6 uA} 2540 -365 0 0 0.25 0.25 {}
T {two devices of four 5 um fingers, bp and bn swapped between them} 2540 -390 0 0 0.25 0.25 {}
N 2500 -430 2500 -450 {lab=bp}
N 2500 -370 2500 -350 {lab=bn}
N 2500 -400 2530 -400 {lab=gnd}
N 2460 -400 2430 -400 {lab=pd}
C {devices/lab_pin.sym} 2500 -450 0 1 {name=l90 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2500 -350 0 1 {name=l91 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 2530 -400 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2430 -400 0 0 {name=l93 sig_type=std_logic lab=pd}
C {devices/ipin.sym} 80 -540 0 0 {name=p6 lab=pd}
