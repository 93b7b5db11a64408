v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {150 fF coupling} 130 -200 0 0 0.25 0.25 {}
T {650 ohm base feed} 140 -436 0 0 0.25 0.25 {}
T {nx=6 for output current} 470 -262 0 0 0.25 0.25 {}
T {0.94 pF emitter bypass} 340 -100 0 0 0.25 0.25 {}
T {58 ohm: low-power emitter, 2.5 mA} 580 -100 0 0 0.25 0.25 {}
T {9 ohm and the switch in parallel with the 58 ohm: about 9.7 ohm, 8 mA} 800 -100 0 0 0.25 0.25 {}
T {200 um: about 3 ohm on} 1000 -40 0 0 0.25 0.25 {}
T {vbb holds one level: the mode acts on the emitter} 580 -80 0 0 0.25 0.25 {}
N 100 -300 170 -300 {lab=in}
N 230 -300 300 -300 {lab=b}
N 300 -300 340 -300 {lab=b}
N 340 -300 380 -300 {lab=b}
N 300 -390 300 -300 {lab=b}
N 300 -450 300 -490 {lab=vbb}
N 300 -490 240 -490 {lab=vbb}
N 420 -330 420 -350 {lab=out}
N 420 -350 700 -350 {lab=out}
N 420 -300 450 -300 {lab=gnd}
N 420 -270 420 -220 {lab=e}
N 420 -220 360 -220 {lab=e}
N 420 -220 620 -220 {lab=e}
N 420 -160 420 -120 {lab=gnd}
N 620 -160 620 -120 {lab=gnd}
N 420 -120 620 -120 {lab=gnd}
N 620 -120 760 -120 {lab=gnd}
N 420 -220 840 -220 {lab=e}
N 840 -160 840 -140 {lab=hi}
N 840 -110 940 -110 {lab=gnd}
N 840 -80 840 -60 {lab=gnd}
N 800 -110 780 -110 {lab=mode}
C {sg13g2_pr/cap_cmim.sym} 200 -300 3 0 {name=c1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/ipin.sym} 100 -300 0 0 {name=p2 lab=in}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l1 sig_type=std_logic lab=b}
C {sg13g2_pr/rppd.sym} 300 -420 0 0 {name=r1
w=0.5e-6
l=1e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/ipin.sym} 240 -490 0 0 {name=p1 lab=vbb}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=q1
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/opin.sym} 700 -350 0 0 {name=p3 lab=out}
C {devices/lab_pin.sym} 450 -300 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l3 sig_type=std_logic lab=e}
C {sg13g2_pr/cap_cmim.sym} 420 -190 0 0 {name=c2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 620 -190 0 0 {name=r2
w=4e-6
l=32e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/iopin.sym} 760 -120 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/rsil.sym} 840 -190 0 0 {name=r3
w=8e-6
l=9e-6
model=rsil
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l4 sig_type=std_logic lab=hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -110 0 0 {name=m1
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -110 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {devices/ipin.sym} 780 -110 0 0 {name=p5 lab=mode}
