v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=vcc}
C {iopin.sym} -500 -860 0 0 {name=p2 lab=gnd}
C {ipin.sym} -500 -820 0 0 {name=p3 lab=iref}
C {ipin.sym} -500 -780 0 0 {name=p4 lab=en}
C {opin.sym} -500 -740 0 0 {name=p5 lab=vb1}
C {opin.sym} -500 -700 0 0 {name=p6 lab=vb2}
C {opin.sym} -500 -660 0 0 {name=p7 lab=vbb}
C {opin.sym} -500 -620 0 0 {name=p8 lab=pd}
T {reference: 20 uA in, pin near 0.55 V} -60 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=Mref w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -890 40 -890 {lab=iref}
C {lab_pin.sym} 40 -890 0 1 {name=l1 sel=true lab=iref}
N -20 -860 -40 -860 {lab=iref}
C {lab_pin.sym} -40 -860 0 0 {name=l2 sel=true lab=iref}
N 20 -830 40 -830 {lab=gnd}
C {lab_pin.sym} 40 -830 0 1 {name=l3 sel=true lab=gnd}
N 20 -860 140 -860 {lab=gnd}
C {lab_pin.sym} 140 -860 0 1 {name=l4 sel=true lab=gnd}
T {long: low clm, pin near 0.55 V} 110 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -710 0 0 {name=Msink w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 20 -740 40 -740 {lab=sinkd}
C {lab_pin.sym} 40 -740 0 1 {name=l5 sel=true lab=sinkd}
N -20 -710 -40 -710 {lab=iref}
C {lab_pin.sym} -40 -710 0 0 {name=l6 sel=true lab=iref}
N 20 -680 40 -680 {lab=gnd}
C {lab_pin.sym} 40 -680 0 1 {name=l7 sel=true lab=gnd}
N 20 -710 140 -710 {lab=gnd}
C {lab_pin.sym} 140 -710 0 1 {name=l8 sel=true lab=gnd}
T {two reference copies: 40 uA} 110 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=Msink_switch w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -590 40 -590 {lab=drive}
C {lab_pin.sym} 40 -590 0 1 {name=l9 sel=true lab=drive}
N -20 -560 -40 -560 {lab=en}
C {lab_pin.sym} -40 -560 0 0 {name=l10 sel=true lab=en}
N 20 -530 40 -530 {lab=sinkd}
C {lab_pin.sym} 40 -530 0 1 {name=l11 sel=true lab=sinkd}
N 20 -560 140 -560 {lab=gnd}
C {lab_pin.sym} 140 -560 0 1 {name=l12 sel=true lab=gnd}
T {cascode, open in power-down} 110 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -410 0 0 {name=Mline_sink w=4u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 20 -440 40 -440 {lab=lined}
C {lab_pin.sym} 40 -440 0 1 {name=l13 sel=true lab=lined}
N -20 -410 -40 -410 {lab=iref}
C {lab_pin.sym} -40 -410 0 0 {name=l14 sel=true lab=iref}
N 20 -380 40 -380 {lab=gnd}
C {lab_pin.sym} 40 -380 0 1 {name=l15 sel=true lab=gnd}
N 20 -410 140 -410 {lab=gnd}
C {lab_pin.sym} 140 -410 0 1 {name=l16 sel=true lab=gnd}
T {two reference copies: 40 uA} 110 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=Mline_switch w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -290 40 -290 {lab=lineg}
C {lab_pin.sym} 40 -290 0 1 {name=l17 sel=true lab=lineg}
N -20 -260 -40 -260 {lab=en}
C {lab_pin.sym} -40 -260 0 0 {name=l18 sel=true lab=en}
N 20 -230 40 -230 {lab=lined}
C {lab_pin.sym} 40 -230 0 1 {name=l19 sel=true lab=lined}
N 20 -260 140 -260 {lab=gnd}
C {lab_pin.sym} 140 -260 0 1 {name=l20 sel=true lab=gnd}
T {cascode, open in power-down} 110 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -80 40 -80 {lab=pd}
C {lab_pin.sym} 40 -80 0 1 {name=l21 sel=true lab=pd}
N -20 -110 -40 -110 {lab=en}
C {lab_pin.sym} -40 -110 0 0 {name=l22 sel=true lab=en}
N 20 -140 40 -140 {lab=vcc}
C {lab_pin.sym} 40 -140 0 1 {name=l23 sel=true lab=vcc}
N 20 -110 140 -110 {lab=vcc}
C {lab_pin.sym} 140 -110 0 1 {name=l24 sel=true lab=vcc}
T {power-down inverter} 110 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 10 40 10 {lab=pd}
C {lab_pin.sym} 40 10 0 1 {name=l25 sel=true lab=pd}
N -20 40 -40 40 {lab=en}
C {lab_pin.sym} -40 40 0 0 {name=l26 sel=true lab=en}
N 20 70 40 70 {lab=gnd}
C {lab_pin.sym} 40 70 0 1 {name=l27 sel=true lab=gnd}
N 20 40 140 40 {lab=gnd}
C {lab_pin.sym} 140 40 0 1 {name=l28 sel=true lab=gnd}
T {pd high in power-down} 110 -22 0 0 0.25 0.25 {}
T {buffer replica loop: about 1/60 of the high-output buffer current; its resistors are set for the buffer current over the corners, not scaled from the buffer} 540 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -860 0 0 {name=Msense w=4u l=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 620 -830 640 -830 {lab=sense}
C {lab_pin.sym} 640 -830 0 1 {name=l29 sel=true lab=sense}
N 580 -860 560 -860 {lab=sense}
C {lab_pin.sym} 560 -860 0 0 {name=l30 sel=true lab=sense}
N 620 -890 640 -890 {lab=vcc}
C {lab_pin.sym} 640 -890 0 1 {name=l31 sel=true lab=vcc}
N 620 -860 740 -860 {lab=vcc}
C {lab_pin.sym} 740 -860 0 1 {name=l32 sel=true lab=vcc}
T {replica load, about 134 uA} 710 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -710 0 0 {name=Mgain w=4u l=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
N 620 -680 640 -680 {lab=drive}
C {lab_pin.sym} 640 -680 0 1 {name=l33 sel=true lab=drive}
N 580 -710 560 -710 {lab=sense}
C {lab_pin.sym} 560 -710 0 0 {name=l34 sel=true lab=sense}
N 620 -740 640 -740 {lab=vcc}
C {lab_pin.sym} 640 -740 0 1 {name=l35 sel=true lab=vcc}
N 620 -710 740 -710 {lab=vcc}
C {lab_pin.sym} 740 -710 0 1 {name=l36 sel=true lab=vcc}
T {3/10 copy against the 40 uA sink} 710 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -560 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=1}
N 620 -590 640 -590 {lab=sense}
C {lab_pin.sym} 640 -590 0 1 {name=l37 sel=true lab=sense}
N 580 -560 560 -560 {lab=rbase}
C {lab_pin.sym} 560 -560 0 0 {name=l38 sel=true lab=rbase}
N 620 -530 640 -530 {lab=remit}
C {lab_pin.sym} 640 -530 0 1 {name=l39 sel=true lab=remit}
N 620 -560 740 -560 {lab=gnd}
C {lab_pin.sym} 740 -560 0 1 {name=l40 sel=true lab=gnd}
T {replica, vce near 0.45 V} 710 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -260 0 0 {name=Cbase_bypass model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 600 -290 600 -310 {lab=rbase}
C {lab_pin.sym} 600 -310 0 0 {name=l43 sel=true lab=rbase}
N 600 -230 600 -210 {lab=vbb}
C {lab_pin.sym} 600 -210 0 0 {name=l44 sel=true lab=vbb}
T {55 fF across the base resistor} 710 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=Mout w=30u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 70 640 70 {lab=vbb}
C {lab_pin.sym} 640 70 0 1 {name=l47 sel=true lab=vbb}
N 580 40 560 40 {lab=drive}
C {lab_pin.sym} 560 40 0 0 {name=l48 sel=true lab=drive}
N 620 10 640 10 {lab=vcc}
C {lab_pin.sym} 640 10 0 1 {name=l49 sel=true lab=vcc}
N 620 40 740 40 {lab=vcc}
C {lab_pin.sym} 740 40 0 1 {name=l50 sel=true lab=vcc}
T {output stage, triode at ss_cold} 710 -22 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 190 0 0 {name=Mdrive_off w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 220 640 220 {lab=drive}
C {lab_pin.sym} 640 220 0 1 {name=l51 sel=true lab=drive}
N 580 190 560 190 {lab=en}
C {lab_pin.sym} 560 190 0 0 {name=l52 sel=true lab=en}
N 620 160 640 160 {lab=vcc}
C {lab_pin.sym} 640 160 0 1 {name=l53 sel=true lab=vcc}
N 620 190 740 190 {lab=vcc}
C {lab_pin.sym} 740 190 0 1 {name=l54 sel=true lab=vcc}
T {holds the output stage off in power-down} 710 128 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 340 0 0 {name=Rzero w=0.5e-6 l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 310 600 290 {lab=drive}
C {lab_pin.sym} 600 290 0 0 {name=l55 sel=true lab=drive}
N 600 370 600 390 {lab=miller_zero}
C {lab_pin.sym} 600 390 0 0 {name=l56 sel=true lab=miller_zero}
T {6.2 kohm: zero near crossover} 710 278 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 490 0 0 {name=Cmiller model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 600 460 600 440 {lab=miller_zero}
C {lab_pin.sym} 600 440 0 0 {name=l57 sel=true lab=miller_zero}
N 600 520 600 540 {lab=vbb}
C {lab_pin.sym} 600 540 0 0 {name=l58 sel=true lab=vbb}
T {200 fF: dominant pole at drive} 710 428 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 790 0 0 {name=Mvbb_off w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 760 640 760 {lab=vbb}
C {lab_pin.sym} 640 760 0 1 {name=l61 sel=true lab=vbb}
N 580 790 560 790 {lab=pd}
C {lab_pin.sym} 560 790 0 0 {name=l62 sel=true lab=pd}
N 620 820 640 820 {lab=gnd}
C {lab_pin.sym} 640 820 0 1 {name=l63 sel=true lab=gnd}
N 620 790 740 790 {lab=gnd}
C {lab_pin.sym} 740 790 0 1 {name=l64 sel=true lab=gnd}
T {pulls vbb down in power-down: the buffer is off at once} 710 728 0 0 0.25 0.25 {}
T {line reference: 40 uA, off the replica loop} 1140 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -860 0 0 {name=Mline_ref w=7.6u l=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -830 1240 -830 {lab=lineg}
C {lab_pin.sym} 1240 -830 0 1 {name=l65 sel=true lab=lineg}
N 1180 -860 1160 -860 {lab=lineg}
C {lab_pin.sym} 1160 -860 0 0 {name=l66 sel=true lab=lineg}
N 1220 -890 1240 -890 {lab=vcc}
C {lab_pin.sym} 1240 -890 0 1 {name=l67 sel=true lab=vcc}
N 1220 -860 1340 -860 {lab=vcc}
C {lab_pin.sym} 1340 -860 0 1 {name=l68 sel=true lab=vcc}
T {line reference diode} 1310 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -710 0 0 {name=Mline_off w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -680 1240 -680 {lab=lineg}
C {lab_pin.sym} 1240 -680 0 1 {name=l69 sel=true lab=lineg}
N 1180 -710 1160 -710 {lab=en}
C {lab_pin.sym} 1160 -710 0 0 {name=l70 sel=true lab=en}
N 1220 -740 1240 -740 {lab=vcc}
C {lab_pin.sym} 1240 -740 0 1 {name=l71 sel=true lab=vcc}
N 1220 -710 1340 -710 {lab=vcc}
C {lab_pin.sym} 1340 -710 0 1 {name=l72 sel=true lab=vcc}
T {turns the line sources off in power-down} 1310 -772 0 0 0.25 0.25 {}
T {doubler one base line: vbe multiplier} 1740 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -860 0 0 {name=Mvb1_source w=7.6u l=0.2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
N 1820 -830 1840 -830 {lab=vb1}
C {lab_pin.sym} 1840 -830 0 1 {name=l73 sel=true lab=vb1}
N 1780 -860 1760 -860 {lab=lineg}
C {lab_pin.sym} 1760 -860 0 0 {name=l74 sel=true lab=lineg}
N 1820 -890 1840 -890 {lab=vcc}
C {lab_pin.sym} 1840 -890 0 1 {name=l75 sel=true lab=vcc}
N 1820 -860 1940 -860 {lab=vcc}
C {lab_pin.sym} 1940 -860 0 1 {name=l76 sel=true lab=vcc}
T {five reference copies, about 200 uA} 1910 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -110 0 0 {name=Rvb1_bottom w=0.5e-6 l=15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1800 -140 1800 -160 {lab=vb1_base}
C {lab_pin.sym} 1800 -160 0 0 {name=l79 sel=true lab=vb1_base}
N 1800 -80 1800 -60 {lab=gnd}
C {lab_pin.sym} 1800 -60 0 0 {name=l80 sel=true lab=gnd}
T {7.8 kohm: one vbe across it, 100 uA} 1910 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1800 40 0 0 {name=Qvb1 model=npn13G2 spiceprefix=X Nx=1}
N 1820 10 1840 10 {lab=vb1}
C {lab_pin.sym} 1840 10 0 1 {name=l81 sel=true lab=vb1}
N 1780 40 1760 40 {lab=vb1_base}
C {lab_pin.sym} 1760 40 0 0 {name=l82 sel=true lab=vb1_base}
N 1820 70 1840 70 {lab=gnd}
C {lab_pin.sym} 1840 70 0 1 {name=l83 sel=true lab=gnd}
N 1820 40 1940 40 {lab=gnd}
C {lab_pin.sym} 1940 40 0 1 {name=l84 sel=true lab=gnd}
T {one npn13G2, Nx = 1: about 400 ohm out} 1910 -22 0 0 0.25 0.25 {}
T {doubler two base line: vbe multiplier} 2340 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -860 0 0 {name=Mvb2_source w=7.6u l=0.2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
N 2420 -830 2440 -830 {lab=vb2}
C {lab_pin.sym} 2440 -830 0 1 {name=l85 sel=true lab=vb2}
N 2380 -860 2360 -860 {lab=lineg}
C {lab_pin.sym} 2360 -860 0 0 {name=l86 sel=true lab=lineg}
N 2420 -890 2440 -890 {lab=vcc}
C {lab_pin.sym} 2440 -890 0 1 {name=l87 sel=true lab=vcc}
N 2420 -860 2540 -860 {lab=vcc}
C {lab_pin.sym} 2540 -860 0 1 {name=l88 sel=true lab=vcc}
T {five reference copies, about 200 uA} 2510 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 -110 0 0 {name=Rvb2_bottom w=0.5e-6 l=15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2400 -140 2400 -160 {lab=vb2_base}
C {lab_pin.sym} 2400 -160 0 0 {name=l91 sel=true lab=vb2_base}
N 2400 -80 2400 -60 {lab=gnd}
C {lab_pin.sym} 2400 -60 0 0 {name=l92 sel=true lab=gnd}
T {7.8 kohm: one vbe across it, 100 uA} 2510 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2400 40 0 0 {name=Qvb2 model=npn13G2 spiceprefix=X Nx=1}
N 2420 10 2440 10 {lab=vb2}
C {lab_pin.sym} 2440 10 0 1 {name=l93 sel=true lab=vb2}
N 2380 40 2360 40 {lab=vb2_base}
C {lab_pin.sym} 2360 40 0 0 {name=l94 sel=true lab=vb2_base}
N 2420 70 2440 70 {lab=gnd}
C {lab_pin.sym} 2440 70 0 1 {name=l95 sel=true lab=gnd}
N 2420 40 2540 40 {lab=gnd}
C {lab_pin.sym} 2540 40 0 1 {name=l96 sel=true lab=gnd}
T {one npn13G2, Nx = 1: about 400 ohm out} 2510 -22 0 0 0.25 0.25 {}
T {resistors folded in series: each piece is shortened by its share of the end resistance that every piece adds (18 ohm in rsil, 140 ohm in rppd), so that each chain equals its single bar} -60 950 0 0 0.4 0.4 {}
T {1.36 kohm: 183 mV at 134 uA, sets the replica current; six pieces of 15.55 um} -40 1040 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 1150 0 0 {name=Remit_1 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 0 1120 0 1100 {lab=remit}
C {lab_pin.sym} 0 1100 0 0 {name=l101 sel=true lab=remit}
N 0 1180 0 1200 {lab=remit_j1}
C {lab_pin.sym} 0 1200 0 0 {name=l102 sel=true lab=remit_j1}
C {sg13g2_pr/rsil.sym} 300 1150 0 0 {name=Remit_2 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 300 1120 300 1100 {lab=remit_j1}
C {lab_pin.sym} 300 1100 0 0 {name=l103 sel=true lab=remit_j1}
N 300 1180 300 1200 {lab=remit_j2}
C {lab_pin.sym} 300 1200 0 0 {name=l104 sel=true lab=remit_j2}
C {sg13g2_pr/rsil.sym} 600 1150 0 0 {name=Remit_3 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 600 1120 600 1100 {lab=remit_j2}
C {lab_pin.sym} 600 1100 0 0 {name=l105 sel=true lab=remit_j2}
N 600 1180 600 1200 {lab=remit_j3}
C {lab_pin.sym} 600 1200 0 0 {name=l106 sel=true lab=remit_j3}
C {sg13g2_pr/rsil.sym} 900 1150 0 0 {name=Remit_4 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 900 1120 900 1100 {lab=remit_j3}
C {lab_pin.sym} 900 1100 0 0 {name=l107 sel=true lab=remit_j3}
N 900 1180 900 1200 {lab=remit_j4}
C {lab_pin.sym} 900 1200 0 0 {name=l108 sel=true lab=remit_j4}
C {sg13g2_pr/rsil.sym} 1200 1150 0 0 {name=Remit_5 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1200 1120 1200 1100 {lab=remit_j4}
C {lab_pin.sym} 1200 1100 0 0 {name=l109 sel=true lab=remit_j4}
N 1200 1180 1200 1200 {lab=remit_j5}
C {lab_pin.sym} 1200 1200 0 0 {name=l110 sel=true lab=remit_j5}
C {sg13g2_pr/rsil.sym} 1500 1150 0 0 {name=Remit_6 w=0.5e-6 l=15.55e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1500 1120 1500 1100 {lab=remit_j5}
C {lab_pin.sym} 1500 1100 0 0 {name=l111 sel=true lab=remit_j5}
N 1500 1180 1500 1200 {lab=gnd}
C {lab_pin.sym} 1500 1200 0 0 {name=l112 sel=true lab=gnd}
T {15 kohm: with the 55 fF bypass a doublet near 190 MHz (0.8 ns), short beside the 5 ns settling; three pieces of 9.48 um} -40 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1370 0 0 {name=Rbase_1 w=0.5e-6 l=9.48e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 1340 0 1320 {lab=vbb}
C {lab_pin.sym} 0 1320 0 0 {name=l113 sel=true lab=vbb}
N 0 1400 0 1420 {lab=rbase_j1}
C {lab_pin.sym} 0 1420 0 0 {name=l114 sel=true lab=rbase_j1}
C {sg13g2_pr/rppd.sym} 300 1370 0 0 {name=Rbase_2 w=0.5e-6 l=9.48e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 1340 300 1320 {lab=rbase_j1}
C {lab_pin.sym} 300 1320 0 0 {name=l115 sel=true lab=rbase_j1}
N 300 1400 300 1420 {lab=rbase_j2}
C {lab_pin.sym} 300 1420 0 0 {name=l116 sel=true lab=rbase_j2}
C {sg13g2_pr/rppd.sym} 600 1370 0 0 {name=Rbase_3 w=0.5e-6 l=9.48e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 1340 600 1320 {lab=rbase_j2}
C {lab_pin.sym} 600 1320 0 0 {name=l117 sel=true lab=rbase_j2}
N 600 1400 600 1420 {lab=rbase}
C {lab_pin.sym} 600 1420 0 0 {name=l118 sel=true lab=rbase}
T {24.5 kohm keeps the output stage on; four pieces of 11.79 um} -40 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 1590 0 0 {name=Rload_1 w=0.5e-6 l=11.79e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 1560 0 1540 {lab=vbb}
C {lab_pin.sym} 0 1540 0 0 {name=l119 sel=true lab=vbb}
N 0 1620 0 1640 {lab=rload_j1}
C {lab_pin.sym} 0 1640 0 0 {name=l120 sel=true lab=rload_j1}
C {sg13g2_pr/rppd.sym} 300 1590 0 0 {name=Rload_2 w=0.5e-6 l=11.79e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 300 1560 300 1540 {lab=rload_j1}
C {lab_pin.sym} 300 1540 0 0 {name=l121 sel=true lab=rload_j1}
N 300 1620 300 1640 {lab=rload_j2}
C {lab_pin.sym} 300 1640 0 0 {name=l122 sel=true lab=rload_j2}
C {sg13g2_pr/rppd.sym} 600 1590 0 0 {name=Rload_3 w=0.5e-6 l=11.79e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 1560 600 1540 {lab=rload_j2}
C {lab_pin.sym} 600 1540 0 0 {name=l123 sel=true lab=rload_j2}
N 600 1620 600 1640 {lab=rload_j3}
C {lab_pin.sym} 600 1640 0 0 {name=l124 sel=true lab=rload_j3}
C {sg13g2_pr/rppd.sym} 900 1590 0 0 {name=Rload_4 w=0.5e-6 l=11.79e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 900 1560 900 1540 {lab=rload_j3}
C {lab_pin.sym} 900 1540 0 0 {name=l125 sel=true lab=rload_j3}
N 900 1620 900 1640 {lab=gnd}
C {lab_pin.sym} 900 1640 0 0 {name=l126 sel=true lab=gnd}
T {1.32 kohm level, both modes; seven pieces of 12.71 um} -40 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 1810 0 0 {name=Rvb1_level_1 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 0 1780 0 1760 {lab=vb1}
C {lab_pin.sym} 0 1760 0 0 {name=l127 sel=true lab=vb1}
N 0 1840 0 1860 {lab=rvb1_level_j1}
C {lab_pin.sym} 0 1860 0 0 {name=l128 sel=true lab=rvb1_level_j1}
C {sg13g2_pr/rsil.sym} 300 1810 0 0 {name=Rvb1_level_2 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 300 1780 300 1760 {lab=rvb1_level_j1}
C {lab_pin.sym} 300 1760 0 0 {name=l129 sel=true lab=rvb1_level_j1}
N 300 1840 300 1860 {lab=rvb1_level_j2}
C {lab_pin.sym} 300 1860 0 0 {name=l130 sel=true lab=rvb1_level_j2}
C {sg13g2_pr/rsil.sym} 600 1810 0 0 {name=Rvb1_level_3 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 600 1780 600 1760 {lab=rvb1_level_j2}
C {lab_pin.sym} 600 1760 0 0 {name=l131 sel=true lab=rvb1_level_j2}
N 600 1840 600 1860 {lab=rvb1_level_j3}
C {lab_pin.sym} 600 1860 0 0 {name=l132 sel=true lab=rvb1_level_j3}
C {sg13g2_pr/rsil.sym} 900 1810 0 0 {name=Rvb1_level_4 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 900 1780 900 1760 {lab=rvb1_level_j3}
C {lab_pin.sym} 900 1760 0 0 {name=l133 sel=true lab=rvb1_level_j3}
N 900 1840 900 1860 {lab=rvb1_level_j4}
C {lab_pin.sym} 900 1860 0 0 {name=l134 sel=true lab=rvb1_level_j4}
C {sg13g2_pr/rsil.sym} 1200 1810 0 0 {name=Rvb1_level_5 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1200 1780 1200 1760 {lab=rvb1_level_j4}
C {lab_pin.sym} 1200 1760 0 0 {name=l135 sel=true lab=rvb1_level_j4}
N 1200 1840 1200 1860 {lab=rvb1_level_j5}
C {lab_pin.sym} 1200 1860 0 0 {name=l136 sel=true lab=rvb1_level_j5}
C {sg13g2_pr/rsil.sym} 1500 1810 0 0 {name=Rvb1_level_6 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1500 1780 1500 1760 {lab=rvb1_level_j5}
C {lab_pin.sym} 1500 1760 0 0 {name=l137 sel=true lab=rvb1_level_j5}
N 1500 1840 1500 1860 {lab=rvb1_level_j6}
C {lab_pin.sym} 1500 1860 0 0 {name=l138 sel=true lab=rvb1_level_j6}
C {sg13g2_pr/rsil.sym} 1800 1810 0 0 {name=Rvb1_level_7 w=0.5e-6 l=12.71e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1800 1780 1800 1760 {lab=rvb1_level_j6}
C {lab_pin.sym} 1800 1760 0 0 {name=l139 sel=true lab=rvb1_level_j6}
N 1800 1840 1800 1860 {lab=vb1_base}
C {lab_pin.sym} 1800 1860 0 0 {name=l140 sel=true lab=vb1_base}
T {2.10 kohm level, both modes; nine pieces of 16.03 um} -40 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 2030 0 0 {name=Rvb2_level_1 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 0 2000 0 1980 {lab=vb2}
C {lab_pin.sym} 0 1980 0 0 {name=l141 sel=true lab=vb2}
N 0 2060 0 2080 {lab=rvb2_level_j1}
C {lab_pin.sym} 0 2080 0 0 {name=l142 sel=true lab=rvb2_level_j1}
C {sg13g2_pr/rsil.sym} 300 2030 0 0 {name=Rvb2_level_2 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 300 2000 300 1980 {lab=rvb2_level_j1}
C {lab_pin.sym} 300 1980 0 0 {name=l143 sel=true lab=rvb2_level_j1}
N 300 2060 300 2080 {lab=rvb2_level_j2}
C {lab_pin.sym} 300 2080 0 0 {name=l144 sel=true lab=rvb2_level_j2}
C {sg13g2_pr/rsil.sym} 600 2030 0 0 {name=Rvb2_level_3 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 600 2000 600 1980 {lab=rvb2_level_j2}
C {lab_pin.sym} 600 1980 0 0 {name=l145 sel=true lab=rvb2_level_j2}
N 600 2060 600 2080 {lab=rvb2_level_j3}
C {lab_pin.sym} 600 2080 0 0 {name=l146 sel=true lab=rvb2_level_j3}
C {sg13g2_pr/rsil.sym} 900 2030 0 0 {name=Rvb2_level_4 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 900 2000 900 1980 {lab=rvb2_level_j3}
C {lab_pin.sym} 900 1980 0 0 {name=l147 sel=true lab=rvb2_level_j3}
N 900 2060 900 2080 {lab=rvb2_level_j4}
C {lab_pin.sym} 900 2080 0 0 {name=l148 sel=true lab=rvb2_level_j4}
C {sg13g2_pr/rsil.sym} 1200 2030 0 0 {name=Rvb2_level_5 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1200 2000 1200 1980 {lab=rvb2_level_j4}
C {lab_pin.sym} 1200 1980 0 0 {name=l149 sel=true lab=rvb2_level_j4}
N 1200 2060 1200 2080 {lab=rvb2_level_j5}
C {lab_pin.sym} 1200 2080 0 0 {name=l150 sel=true lab=rvb2_level_j5}
C {sg13g2_pr/rsil.sym} 1500 2030 0 0 {name=Rvb2_level_6 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1500 2000 1500 1980 {lab=rvb2_level_j5}
C {lab_pin.sym} 1500 1980 0 0 {name=l151 sel=true lab=rvb2_level_j5}
N 1500 2060 1500 2080 {lab=rvb2_level_j6}
C {lab_pin.sym} 1500 2080 0 0 {name=l152 sel=true lab=rvb2_level_j6}
C {sg13g2_pr/rsil.sym} 1800 2030 0 0 {name=Rvb2_level_7 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1800 2000 1800 1980 {lab=rvb2_level_j6}
C {lab_pin.sym} 1800 1980 0 0 {name=l153 sel=true lab=rvb2_level_j6}
N 1800 2060 1800 2080 {lab=rvb2_level_j7}
C {lab_pin.sym} 1800 2080 0 0 {name=l154 sel=true lab=rvb2_level_j7}
C {sg13g2_pr/rsil.sym} 2100 2030 0 0 {name=Rvb2_level_8 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 2100 2000 2100 1980 {lab=rvb2_level_j7}
C {lab_pin.sym} 2100 1980 0 0 {name=l155 sel=true lab=rvb2_level_j7}
N 2100 2060 2100 2080 {lab=rvb2_level_j8}
C {lab_pin.sym} 2100 2080 0 0 {name=l156 sel=true lab=rvb2_level_j8}
C {sg13g2_pr/rsil.sym} 2400 2030 0 0 {name=Rvb2_level_9 w=0.5e-6 l=16.03e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 2400 2000 2400 1980 {lab=rvb2_level_j8}
C {lab_pin.sym} 2400 1980 0 0 {name=l157 sel=true lab=rvb2_level_j8}
N 2400 2060 2400 2080 {lab=vb2_base}
C {lab_pin.sym} 2400 2080 0 0 {name=l158 sel=true lab=vb2_base}
