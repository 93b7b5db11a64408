v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -900 0 0 {name=p1 lab=vcc}
C {iopin.sym} -500 -860 0 0 {name=p2 lab=gnd}
C {ipin.sym} -500 -820 0 0 {name=p3 lab=iref}
C {ipin.sym} -500 -780 0 0 {name=p4 lab=mode}
C {opin.sym} -500 -740 0 0 {name=p5 lab=vb1}
C {opin.sym} -500 -700 0 0 {name=p6 lab=vb2}
C {opin.sym} -500 -660 0 0 {name=p7 lab=vbb}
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
T {long: pin near 0.55 V, low clm} 110 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -710 0 0 {name=Msink w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -740 40 -740 {lab=drive}
C {lab_pin.sym} 40 -740 0 1 {name=l5 sel=true lab=drive}
N -20 -710 -40 -710 {lab=iref}
C {lab_pin.sym} -40 -710 0 0 {name=l6 sel=true lab=iref}
N 20 -680 40 -680 {lab=gnd}
C {lab_pin.sym} 40 -680 0 1 {name=l7 sel=true lab=gnd}
N 20 -710 140 -710 {lab=gnd}
C {lab_pin.sym} 140 -710 0 1 {name=l8 sel=true lab=gnd}
T {sets the replica at 5x its current} 110 -772 0 0 0.25 0.25 {}
T {buffer replica loop: the buffer scaled by 1/70} 540 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -860 0 0 {name=Msense w=8u l=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
N 620 -830 640 -830 {lab=sense}
C {lab_pin.sym} 640 -830 0 1 {name=l9 sel=true lab=sense}
N 580 -860 560 -860 {lab=sense}
C {lab_pin.sym} 560 -860 0 0 {name=l10 sel=true lab=sense}
N 620 -890 640 -890 {lab=vcc}
C {lab_pin.sym} 640 -890 0 1 {name=l11 sel=true lab=vcc}
N 620 -860 740 -860 {lab=vcc}
C {lab_pin.sym} 740 -860 0 1 {name=l12 sel=true lab=vcc}
T {replica load, gate for every copy} 710 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -710 0 0 {name=Mgain w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -680 640 -680 {lab=drive}
C {lab_pin.sym} 640 -680 0 1 {name=l13 sel=true lab=drive}
N 580 -710 560 -710 {lab=sense}
C {lab_pin.sym} 560 -710 0 0 {name=l14 sel=true lab=sense}
N 620 -740 640 -740 {lab=vcc}
C {lab_pin.sym} 640 -740 0 1 {name=l15 sel=true lab=vcc}
N 620 -710 740 -710 {lab=vcc}
C {lab_pin.sym} 740 -710 0 1 {name=l16 sel=true lab=vcc}
T {1/5 copy against the sink} 710 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -560 0 0 {name=Qreplica model=npn13G2 spiceprefix=X Nx=1}
N 620 -590 640 -590 {lab=sense}
C {lab_pin.sym} 640 -590 0 1 {name=l17 sel=true lab=sense}
N 580 -560 560 -560 {lab=rbase}
C {lab_pin.sym} 560 -560 0 0 {name=l18 sel=true lab=rbase}
N 620 -530 640 -530 {lab=remit}
C {lab_pin.sym} 640 -530 0 1 {name=l19 sel=true lab=remit}
N 620 -560 740 -560 {lab=gnd}
C {lab_pin.sym} 740 -560 0 1 {name=l20 sel=true lab=gnd}
T {about 117 uA, vce near 0.6 V} 710 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -410 0 0 {name=Rbase_low w=0.5e-6 l=31e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 -440 600 -460 {lab=vbb}
C {lab_pin.sym} 600 -460 0 0 {name=l21 sel=true lab=vbb}
N 600 -380 600 -360 {lab=base_mid}
C {lab_pin.sym} 600 -360 0 0 {name=l22 sel=true lab=base_mid}
T {650 ohm feed scaled to low-power} 710 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=Rbase_step w=0.5e-6 l=69e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 -290 600 -310 {lab=base_mid}
C {lab_pin.sym} 600 -310 0 0 {name=l23 sel=true lab=base_mid}
N 600 -230 600 -210 {lab=rbase}
C {lab_pin.sym} 600 -210 0 0 {name=l24 sel=true lab=rbase}
T {added in high-output} 710 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -110 0 0 {name=Mbase_switch w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -80 640 -80 {lab=base_mid}
C {lab_pin.sym} 640 -80 0 1 {name=l25 sel=true lab=base_mid}
N 580 -110 560 -110 {lab=mode}
C {lab_pin.sym} 560 -110 0 0 {name=l26 sel=true lab=mode}
N 620 -140 640 -140 {lab=rbase}
C {lab_pin.sym} 640 -140 0 1 {name=l27 sel=true lab=rbase}
N 620 -110 740 -110 {lab=vcc}
C {lab_pin.sym} 740 -110 0 1 {name=l28 sel=true lab=vcc}
T {on in low-power} 710 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 600 40 0 0 {name=Remit_low w=0.5e-6 l=36.2e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 600 10 600 -10 {lab=remit}
C {lab_pin.sym} 600 -10 0 0 {name=l29 sel=true lab=remit}
N 600 70 600 90 {lab=emit_trim}
C {lab_pin.sym} 600 90 0 0 {name=l30 sel=true lab=emit_trim}
T {rsil like the buffer emitter} 710 -22 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 600 190 0 0 {name=Remit_step w=0.5e-6 l=72.4e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 600 160 600 140 {lab=emit_trim}
C {lab_pin.sym} 600 140 0 0 {name=l31 sel=true lab=emit_trim}
N 600 220 600 240 {lab=gnd}
C {lab_pin.sym} 600 240 0 0 {name=l32 sel=true lab=gnd}
T {added in high-output} 710 128 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=Memit_switch w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 310 640 310 {lab=emit_trim}
C {lab_pin.sym} 640 310 0 1 {name=l33 sel=true lab=emit_trim}
N 580 340 560 340 {lab=mode_b}
C {lab_pin.sym} 560 340 0 0 {name=l34 sel=true lab=mode_b}
N 620 370 640 370 {lab=gnd}
C {lab_pin.sym} 640 370 0 1 {name=l35 sel=true lab=gnd}
N 620 340 740 340 {lab=gnd}
C {lab_pin.sym} 740 340 0 1 {name=l36 sel=true lab=gnd}
T {on in low-power, about 20 ohm} 710 278 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 490 0 0 {name=Mout w=15u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 520 640 520 {lab=vbb}
C {lab_pin.sym} 640 520 0 1 {name=l37 sel=true lab=vbb}
N 580 490 560 490 {lab=drive}
C {lab_pin.sym} 560 490 0 0 {name=l38 sel=true lab=drive}
N 620 460 640 460 {lab=vcc}
C {lab_pin.sym} 640 460 0 1 {name=l39 sel=true lab=vcc}
N 620 490 740 490 {lab=vcc}
C {lab_pin.sym} 740 490 0 1 {name=l40 sel=true lab=vcc}
T {triode at ss_cold, 0.11 V left} 710 428 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 640 0 0 {name=Rzero w=0.5e-6 l=12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 610 600 590 {lab=drive}
C {lab_pin.sym} 600 590 0 0 {name=l41 sel=true lab=drive}
N 600 670 600 690 {lab=miller_zero}
C {lab_pin.sym} 600 690 0 0 {name=l42 sel=true lab=miller_zero}
T {zero near crossover, 5.7 kohm} 710 578 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 790 0 0 {name=Cmiller model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 600 760 600 740 {lab=miller_zero}
C {lab_pin.sym} 600 740 0 0 {name=l43 sel=true lab=miller_zero}
N 600 820 600 840 {lab=vbb}
C {lab_pin.sym} 600 840 0 0 {name=l44 sel=true lab=vbb}
T {dominant pole at the drive node} 710 728 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 940 0 0 {name=Cmiller_low model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 600 910 600 890 {lab=miller_zero}
C {lab_pin.sym} 600 890 0 0 {name=l45 sel=true lab=miller_zero}
N 600 970 600 990 {lab=miller_low}
C {lab_pin.sym} 600 990 0 0 {name=l46 sel=true lab=miller_low}
T {added in low-power: replica gm 2.3x} 710 878 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1090 0 0 {name=Mmiller_switch w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 1120 640 1120 {lab=miller_low}
C {lab_pin.sym} 640 1120 0 1 {name=l47 sel=true lab=miller_low}
N 580 1090 560 1090 {lab=mode}
C {lab_pin.sym} 560 1090 0 0 {name=l48 sel=true lab=mode}
N 620 1060 640 1060 {lab=vbb}
C {lab_pin.sym} 640 1060 0 1 {name=l49 sel=true lab=vbb}
N 620 1090 740 1090 {lab=vcc}
C {lab_pin.sym} 740 1090 0 1 {name=l50 sel=true lab=vcc}
T {on in low-power} 710 1028 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 1240 0 0 {name=Rload w=0.5e-6 l=48e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 1210 600 1190 {lab=vbb}
C {lab_pin.sym} 600 1190 0 0 {name=l51 sel=true lab=vbb}
N 600 1270 600 1290 {lab=gnd}
C {lab_pin.sym} 600 1290 0 0 {name=l52 sel=true lab=gnd}
T {keeps the output stage on} 710 1178 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 1390 0 0 {name=Cbase_bypass model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 600 1360 600 1340 {lab=rbase}
C {lab_pin.sym} 600 1340 0 0 {name=l101 sel=true lab=rbase}
N 600 1420 600 1440 {lab=vbb}
C {lab_pin.sym} 600 1440 0 0 {name=l102 sel=true lab=vbb}
T {across the base resistor: cancels the replica base pole} 710 1328 0 0 0.25 0.25 {}
T {doubler one base line: vbe multiplier} 1140 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -860 0 0 {name=Mvb1_source w=16u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1220 -830 1240 -830 {lab=vb1}
C {lab_pin.sym} 1240 -830 0 1 {name=l53 sel=true lab=vb1}
N 1180 -860 1160 -860 {lab=sense}
C {lab_pin.sym} 1160 -860 0 0 {name=l54 sel=true lab=sense}
N 1220 -890 1240 -890 {lab=vcc}
C {lab_pin.sym} 1240 -890 0 1 {name=l55 sel=true lab=vcc}
N 1220 -860 1340 -860 {lab=vcc}
C {lab_pin.sym} 1340 -860 0 1 {name=l56 sel=true lab=vcc}
T {4/5 of the replica, about 95 uA} 1310 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1200 -410 0 0 {name=Rvb1_level w=0.5e-6 l=97e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1200 -440 1200 -460 {lab=vb1}
C {lab_pin.sym} 1200 -460 0 0 {name=l63 sel=true lab=vb1}
N 1200 -380 1200 -360 {lab=vb1_base}
C {lab_pin.sym} 1200 -360 0 0 {name=l64 sel=true lab=vb1_base}
T {level, both modes} 1310 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -110 0 0 {name=Rvb1_bottom w=0.5e-6 l=15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1200 -140 1200 -160 {lab=vb1_base}
C {lab_pin.sym} 1200 -160 0 0 {name=l67 sel=true lab=vb1_base}
N 1200 -80 1200 -60 {lab=gnd}
C {lab_pin.sym} 1200 -60 0 0 {name=l68 sel=true lab=gnd}
T {one vbe across 47 kohm} 1310 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 40 0 0 {name=Qvb1 model=npn13G2 spiceprefix=X Nx=1}
N 1220 10 1240 10 {lab=vb1}
C {lab_pin.sym} 1240 10 0 1 {name=l69 sel=true lab=vb1}
N 1180 40 1160 40 {lab=vb1_base}
C {lab_pin.sym} 1160 40 0 0 {name=l70 sel=true lab=vb1_base}
N 1220 70 1240 70 {lab=gnd}
C {lab_pin.sym} 1240 70 0 1 {name=l71 sel=true lab=gnd}
N 1220 40 1340 40 {lab=gnd}
C {lab_pin.sym} 1340 40 0 1 {name=l72 sel=true lab=gnd}
T {8 uA an emitter, about 400 ohm out} 1310 -22 0 0 0.25 0.25 {}
T {doubler two base line: vbe multiplier} 1740 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -860 0 0 {name=Mvb2_source w=16u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 1820 -830 1840 -830 {lab=vb2}
C {lab_pin.sym} 1840 -830 0 1 {name=l73 sel=true lab=vb2}
N 1780 -860 1760 -860 {lab=sense}
C {lab_pin.sym} 1760 -860 0 0 {name=l74 sel=true lab=sense}
N 1820 -890 1840 -890 {lab=vcc}
C {lab_pin.sym} 1840 -890 0 1 {name=l75 sel=true lab=vcc}
N 1820 -860 1940 -860 {lab=vcc}
C {lab_pin.sym} 1940 -860 0 1 {name=l76 sel=true lab=vcc}
T {4/5 of the replica, about 95 uA} 1910 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1800 -410 0 0 {name=Rvb2_level w=0.5e-6 l=155e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1800 -440 1800 -460 {lab=vb2}
C {lab_pin.sym} 1800 -460 0 0 {name=l83 sel=true lab=vb2}
N 1800 -380 1800 -360 {lab=vb2_base}
C {lab_pin.sym} 1800 -360 0 0 {name=l84 sel=true lab=vb2_base}
T {level, both modes} 1910 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -110 0 0 {name=Rvb2_bottom w=0.5e-6 l=15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1800 -140 1800 -160 {lab=vb2_base}
C {lab_pin.sym} 1800 -160 0 0 {name=l87 sel=true lab=vb2_base}
N 1800 -80 1800 -60 {lab=gnd}
C {lab_pin.sym} 1800 -60 0 0 {name=l88 sel=true lab=gnd}
T {one vbe across 47 kohm} 1910 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1800 40 0 0 {name=Qvb2 model=npn13G2 spiceprefix=X Nx=1}
N 1820 10 1840 10 {lab=vb2}
C {lab_pin.sym} 1840 10 0 1 {name=l89 sel=true lab=vb2}
N 1780 40 1760 40 {lab=vb2_base}
C {lab_pin.sym} 1760 40 0 0 {name=l90 sel=true lab=vb2_base}
N 1820 70 1840 70 {lab=gnd}
C {lab_pin.sym} 1840 70 0 1 {name=l91 sel=true lab=gnd}
N 1820 40 1940 40 {lab=gnd}
C {lab_pin.sym} 1940 40 0 1 {name=l92 sel=true lab=gnd}
T {8 uA an emitter, about 400 ohm out} 1910 -22 0 0 0.25 0.25 {}
T {mode inverter} 2340 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -860 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -830 2440 -830 {lab=mode_b}
C {lab_pin.sym} 2440 -830 0 1 {name=l93 sel=true lab=mode_b}
N 2380 -860 2360 -860 {lab=mode}
C {lab_pin.sym} 2360 -860 0 0 {name=l94 sel=true lab=mode}
N 2420 -890 2440 -890 {lab=vcc}
C {lab_pin.sym} 2440 -890 0 1 {name=l95 sel=true lab=vcc}
N 2420 -860 2540 -860 {lab=vcc}
C {lab_pin.sym} 2540 -860 0 1 {name=l96 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -710 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 -740 2440 -740 {lab=mode_b}
C {lab_pin.sym} 2440 -740 0 1 {name=l97 sel=true lab=mode_b}
N 2380 -710 2360 -710 {lab=mode}
C {lab_pin.sym} 2360 -710 0 0 {name=l98 sel=true lab=mode}
N 2420 -680 2440 -680 {lab=gnd}
C {lab_pin.sym} 2440 -680 0 1 {name=l99 sel=true lab=gnd}
N 2420 -710 2540 -710 {lab=gnd}
C {lab_pin.sym} 2540 -710 0 1 {name=l100 sel=true lab=gnd}
