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
T {reference: 20 uA in, self-cascode mirrors} -60 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -860 0 0 {name=Mref_cascode w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -890 40 -890 {lab=iref}
C {lab_pin.sym} 40 -890 0 1 {name=l1 sel=true lab=iref}
N -20 -860 -40 -860 {lab=iref}
C {lab_pin.sym} -40 -860 0 0 {name=l2 sel=true lab=iref}
N 20 -830 40 -830 {lab=ref_tail}
C {lab_pin.sym} 40 -830 0 1 {name=l3 sel=true lab=ref_tail}
N 20 -860 140 -860 {lab=gnd}
C {lab_pin.sym} 140 -860 0 1 {name=l4 sel=true lab=gnd}
T {pin near 0.55 V} 110 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -710 0 0 {name=Mref w=5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -740 40 -740 {lab=ref_tail}
C {lab_pin.sym} 40 -740 0 1 {name=l5 sel=true lab=ref_tail}
N -20 -710 -40 -710 {lab=iref}
C {lab_pin.sym} -40 -710 0 0 {name=l6 sel=true lab=iref}
N 20 -680 40 -680 {lab=gnd}
C {lab_pin.sym} 40 -680 0 1 {name=l7 sel=true lab=gnd}
N 20 -710 140 -710 {lab=gnd}
C {lab_pin.sym} 140 -710 0 1 {name=l8 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -860 0 0 {name=Mcopy_cascode w=20u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -890 490 -890 {lab=pgate}
C {lab_pin.sym} 490 -890 0 1 {name=l9 sel=true lab=pgate}
N 430 -860 410 -860 {lab=iref}
C {lab_pin.sym} 410 -860 0 0 {name=l10 sel=true lab=iref}
N 470 -830 490 -830 {lab=copy_tail}
C {lab_pin.sym} 490 -830 0 1 {name=l11 sel=true lab=copy_tail}
N 470 -860 590 -860 {lab=gnd}
C {lab_pin.sym} 590 -860 0 1 {name=l12 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -710 0 0 {name=Mcopy w=5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 470 -740 490 -740 {lab=copy_tail}
C {lab_pin.sym} 490 -740 0 1 {name=l13 sel=true lab=copy_tail}
N 430 -710 410 -710 {lab=iref}
C {lab_pin.sym} 410 -710 0 0 {name=l14 sel=true lab=iref}
N 470 -680 490 -680 {lab=gnd}
C {lab_pin.sym} 490 -680 0 1 {name=l15 sel=true lab=gnd}
N 470 -710 590 -710 {lab=gnd}
C {lab_pin.sym} 590 -710 0 1 {name=l16 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -560 0 0 {name=Mpdiode w=8u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 470 -530 490 -530 {lab=pdiode_tail}
C {lab_pin.sym} 490 -530 0 1 {name=l17 sel=true lab=pdiode_tail}
N 430 -560 410 -560 {lab=pgate}
C {lab_pin.sym} 410 -560 0 0 {name=l18 sel=true lab=pgate}
N 470 -590 490 -590 {lab=vcc}
C {lab_pin.sym} 490 -590 0 1 {name=l19 sel=true lab=vcc}
N 470 -560 590 -560 {lab=vcc}
C {lab_pin.sym} 590 -560 0 1 {name=l20 sel=true lab=vcc}
T {11.7 uA a unit} 560 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -410 0 0 {name=Mpdiode_cascode w=8u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 470 -380 490 -380 {lab=pgate}
C {lab_pin.sym} 490 -380 0 1 {name=l21 sel=true lab=pgate}
N 430 -410 410 -410 {lab=pgate}
C {lab_pin.sym} 410 -410 0 0 {name=l22 sel=true lab=pgate}
N 470 -440 490 -440 {lab=pdiode_tail}
C {lab_pin.sym} 490 -440 0 1 {name=l23 sel=true lab=pdiode_tail}
N 470 -410 590 -410 {lab=vcc}
C {lab_pin.sym} 590 -410 0 1 {name=l24 sel=true lab=vcc}
T {mode inverter} -60 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -80 40 -80 {lab=mode_b}
C {lab_pin.sym} 40 -80 0 1 {name=l25 sel=true lab=mode_b}
N -20 -110 -40 -110 {lab=mode}
C {lab_pin.sym} -40 -110 0 0 {name=l26 sel=true lab=mode}
N 20 -140 40 -140 {lab=vcc}
C {lab_pin.sym} 40 -140 0 1 {name=l27 sel=true lab=vcc}
N 20 -110 140 -110 {lab=vcc}
C {lab_pin.sym} 140 -110 0 1 {name=l28 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 10 40 10 {lab=mode_b}
C {lab_pin.sym} 40 10 0 1 {name=l29 sel=true lab=mode_b}
N -20 40 -40 40 {lab=mode}
C {lab_pin.sym} -40 40 0 0 {name=l30 sel=true lab=mode}
N 20 70 40 70 {lab=gnd}
C {lab_pin.sym} 40 70 0 1 {name=l31 sel=true lab=gnd}
N 20 40 140 40 {lab=gnd}
C {lab_pin.sym} 140 40 0 1 {name=l32 sel=true lab=gnd}
T {buffer base: replica loop, 1/91 scale} 1340 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -860 0 0 {name=Mbuf_source w=8u l=2u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
N 1420 -830 1440 -830 {lab=buf_source_tail}
C {lab_pin.sym} 1440 -830 0 1 {name=l33 sel=true lab=buf_source_tail}
N 1380 -860 1360 -860 {lab=pgate}
C {lab_pin.sym} 1360 -860 0 0 {name=l34 sel=true lab=pgate}
N 1420 -890 1440 -890 {lab=vcc}
C {lab_pin.sym} 1440 -890 0 1 {name=l35 sel=true lab=vcc}
N 1420 -860 1540 -860 {lab=vcc}
C {lab_pin.sym} 1540 -860 0 1 {name=l36 sel=true lab=vcc}
T {140 uA, replica 93 uA} 1510 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -710 0 0 {name=Mbuf_source_cascode w=8u l=0.5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
N 1420 -680 1440 -680 {lab=buf_sense}
C {lab_pin.sym} 1440 -680 0 1 {name=l37 sel=true lab=buf_sense}
N 1380 -710 1360 -710 {lab=pgate}
C {lab_pin.sym} 1360 -710 0 0 {name=l38 sel=true lab=pgate}
N 1420 -740 1440 -740 {lab=buf_source_tail}
C {lab_pin.sym} 1440 -740 0 1 {name=l39 sel=true lab=buf_source_tail}
N 1420 -710 1540 -710 {lab=vcc}
C {lab_pin.sym} 1540 -710 0 1 {name=l40 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=Mbuf_sink w=0.6u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1420 -590 1440 -590 {lab=buf_sense}
C {lab_pin.sym} 1440 -590 0 1 {name=l41 sel=true lab=buf_sense}
N 1380 -560 1360 -560 {lab=buf_sense}
C {lab_pin.sym} 1360 -560 0 0 {name=l42 sel=true lab=buf_sense}
N 1420 -530 1440 -530 {lab=gnd}
C {lab_pin.sym} 1440 -530 0 1 {name=l43 sel=true lab=gnd}
N 1420 -560 1540 -560 {lab=gnd}
C {lab_pin.sym} 1540 -560 0 1 {name=l44 sel=true lab=gnd}
T {4:1 into the drive node} 1510 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -860 0 0 {name=Mbuf_pull w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1870 -830 1890 -830 {lab=buf_pull_tail}
C {lab_pin.sym} 1890 -830 0 1 {name=l45 sel=true lab=buf_pull_tail}
N 1830 -860 1810 -860 {lab=pgate}
C {lab_pin.sym} 1810 -860 0 0 {name=l46 sel=true lab=pgate}
N 1870 -890 1890 -890 {lab=vcc}
C {lab_pin.sym} 1890 -890 0 1 {name=l47 sel=true lab=vcc}
N 1870 -860 1990 -860 {lab=vcc}
C {lab_pin.sym} 1990 -860 0 1 {name=l48 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -710 0 0 {name=Mbuf_pull_cascode w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1870 -680 1890 -680 {lab=buf_drive}
C {lab_pin.sym} 1890 -680 0 1 {name=l49 sel=true lab=buf_drive}
N 1830 -710 1810 -710 {lab=pgate}
C {lab_pin.sym} 1810 -710 0 0 {name=l50 sel=true lab=pgate}
N 1870 -740 1890 -740 {lab=buf_pull_tail}
C {lab_pin.sym} 1890 -740 0 1 {name=l51 sel=true lab=buf_pull_tail}
N 1870 -710 1990 -710 {lab=vcc}
C {lab_pin.sym} 1990 -710 0 1 {name=l52 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -560 0 0 {name=Mbuf_gain w=0.6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1870 -590 1890 -590 {lab=buf_drive}
C {lab_pin.sym} 1890 -590 0 1 {name=l53 sel=true lab=buf_drive}
N 1830 -560 1810 -560 {lab=buf_sense}
C {lab_pin.sym} 1810 -560 0 0 {name=l54 sel=true lab=buf_sense}
N 1870 -530 1890 -530 {lab=gnd}
C {lab_pin.sym} 1890 -530 0 1 {name=l55 sel=true lab=gnd}
N 1870 -560 1990 -560 {lab=gnd}
C {lab_pin.sym} 1990 -560 0 1 {name=l56 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -860 0 0 {name=Mbuf_out w=5u l=0.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 2320 -830 2340 -830 {lab=buf_line}
C {lab_pin.sym} 2340 -830 0 1 {name=l57 sel=true lab=buf_line}
N 2280 -860 2260 -860 {lab=buf_drive}
C {lab_pin.sym} 2260 -860 0 0 {name=l58 sel=true lab=buf_drive}
N 2320 -890 2340 -890 {lab=vcc}
C {lab_pin.sym} 2340 -890 0 1 {name=l59 sel=true lab=vcc}
N 2320 -860 2440 -860 {lab=vcc}
C {lab_pin.sym} 2440 -860 0 1 {name=l60 sel=true lab=vcc}
T {output, sources the load} 2410 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2300 -710 0 0 {name=Rbuf_zero w=0.5e-6 l=15.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2300 -740 2300 -760 {lab=buf_drive}
C {lab_pin.sym} 2300 -760 0 0 {name=l61 sel=true lab=buf_drive}
N 2300 -680 2300 -660 {lab=buf_zero}
C {lab_pin.sym} 2300 -660 0 0 {name=l62 sel=true lab=buf_zero}
T {miller zero} 2410 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -560 0 0 {name=Cbuf_miller model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N 2300 -590 2300 -610 {lab=buf_zero}
C {lab_pin.sym} 2300 -610 0 0 {name=l63 sel=true lab=buf_zero}
N 2300 -530 2300 -510 {lab=buf_line}
C {lab_pin.sym} 2300 -510 0 0 {name=l64 sel=true lab=buf_line}
C {sg13g2_pr/rppd.sym} 2750 -860 0 0 {name=Rbuf_load w=0.5e-6 l=97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2750 -890 2750 -910 {lab=buf_line}
C {lab_pin.sym} 2750 -910 0 0 {name=l65 sel=true lab=buf_line}
N 2750 -830 2750 -810 {lab=gnd}
C {lab_pin.sym} 2750 -810 0 0 {name=l66 sel=true lab=gnd}
T {keeps the output stage on} 2860 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2750 -710 0 0 {name=Rbuf_feed w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2750 -740 2750 -760 {lab=buf_line}
C {lab_pin.sym} 2750 -760 0 0 {name=l67 sel=true lab=buf_line}
N 2750 -680 2750 -660 {lab=vbb}
C {lab_pin.sym} 2750 -660 0 0 {name=l68 sel=true lab=vbb}
C {sg13g2_pr/cap_cmim.sym} 2750 -560 0 0 {name=Cbuf_filter model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 2750 -590 2750 -610 {lab=vbb}
C {lab_pin.sym} 2750 -610 0 0 {name=l69 sel=true lab=vbb}
N 2750 -530 2750 -510 {lab=gnd}
C {lab_pin.sym} 2750 -510 0 0 {name=l70 sel=true lab=gnd}
T {0.5 pF, 0.25 ns} 2860 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -410 0 0 {name=Cbuf_miller_low model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 2300 -440 2300 -460 {lab=buf_zero}
C {lab_pin.sym} 2300 -460 0 0 {name=l71 sel=true lab=buf_zero}
N 2300 -380 2300 -360 {lab=buf_miller_low}
C {lab_pin.sym} 2300 -360 0 0 {name=l72 sel=true lab=buf_miller_low}
T {added in low-power} 2410 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -260 0 0 {name=Mbuf_miller_switch w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -230 2340 -230 {lab=buf_miller_low}
C {lab_pin.sym} 2340 -230 0 1 {name=l73 sel=true lab=buf_miller_low}
N 2280 -260 2260 -260 {lab=mode}
C {lab_pin.sym} 2260 -260 0 0 {name=l74 sel=true lab=mode}
N 2320 -290 2340 -290 {lab=buf_line}
C {lab_pin.sym} 2340 -290 0 1 {name=l75 sel=true lab=buf_line}
N 2320 -260 2440 -260 {lab=vcc}
C {lab_pin.sym} 2440 -260 0 1 {name=l76 sel=true lab=vcc}
C {sg13g2_pr/npn13G2.sym} 1400 -260 0 0 {name=Qbuf_replica model=npn13G2 spiceprefix=X Nx=1}
N 1420 -290 1440 -290 {lab=buf_sense}
C {lab_pin.sym} 1440 -290 0 1 {name=l77 sel=true lab=buf_sense}
N 1380 -260 1360 -260 {lab=buf_base}
C {lab_pin.sym} 1360 -260 0 0 {name=l78 sel=true lab=buf_base}
N 1420 -230 1440 -230 {lab=buf_emitter}
C {lab_pin.sym} 1440 -230 0 1 {name=l79 sel=true lab=buf_emitter}
N 1420 -260 1540 -260 {lab=gnd}
C {lab_pin.sym} 1540 -260 0 1 {name=l80 sel=true lab=gnd}
T {buffer Nx=6 at 8 mA, scaled} 1510 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 950 -410 0 0 {name=Rbuf_base w=0.5e-6 l=97e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 950 -440 950 -460 {lab=buf_line}
C {lab_pin.sym} 950 -460 0 0 {name=l81 sel=true lab=buf_line}
N 950 -380 950 -360 {lab=buf_base_mid}
C {lab_pin.sym} 950 -360 0 0 {name=l82 sel=true lab=buf_base_mid}
T {beta trim, low-power part} 1060 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 950 -260 0 0 {name=Rbuf_base_high w=0.5e-6 l=155e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 950 -290 950 -310 {lab=buf_base_mid}
C {lab_pin.sym} 950 -310 0 0 {name=l83 sel=true lab=buf_base_mid}
N 950 -230 950 -210 {lab=buf_base}
C {lab_pin.sym} 950 -210 0 0 {name=l84 sel=true lab=buf_base}
T {added in high-output} 1060 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -110 0 0 {name=Mbuf_base_switch w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 970 -80 990 -80 {lab=buf_base_mid}
C {lab_pin.sym} 990 -80 0 1 {name=l85 sel=true lab=buf_base_mid}
N 930 -110 910 -110 {lab=mode}
C {lab_pin.sym} 910 -110 0 0 {name=l86 sel=true lab=mode}
N 970 -140 990 -140 {lab=buf_base}
C {lab_pin.sym} 990 -140 0 1 {name=l87 sel=true lab=buf_base}
N 970 -110 1090 -110 {lab=vcc}
C {lab_pin.sym} 1090 -110 0 1 {name=l88 sel=true lab=vcc}
T {pmos: node sits near 0.9 V} 1060 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1850 -260 0 0 {name=Cbuf_base model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 1850 -290 1850 -310 {lab=buf_line}
C {lab_pin.sym} 1850 -310 0 0 {name=l89 sel=true lab=buf_line}
N 1850 -230 1850 -210 {lab=buf_base}
C {lab_pin.sym} 1850 -210 0 0 {name=l90 sel=true lab=buf_base}
C {sg13g2_pr/rsil.sym} 1400 -110 0 0 {name=Rbuf_emitter w=1e-6 l=100e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1400 -140 1400 -160 {lab=buf_emitter}
C {lab_pin.sym} 1400 -160 0 0 {name=l91 sel=true lab=buf_emitter}
N 1400 -80 1400 -60 {lab=buf_trim}
C {lab_pin.sym} 1400 -60 0 0 {name=l92 sel=true lab=buf_trim}
T {rsil like the buffer emitter} 1510 -172 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1400 40 0 0 {name=Rbuf_emitter_high w=1e-6 l=184e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1400 10 1400 -10 {lab=buf_trim}
C {lab_pin.sym} 1400 -10 0 0 {name=l93 sel=true lab=buf_trim}
N 1400 70 1400 90 {lab=gnd}
C {lab_pin.sym} 1400 90 0 0 {name=l94 sel=true lab=gnd}
T {added in high-output} 1510 -22 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 40 0 0 {name=Mbuf_switch w=5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 1870 10 1890 10 {lab=buf_trim}
C {lab_pin.sym} 1890 10 0 1 {name=l95 sel=true lab=buf_trim}
N 1830 40 1810 40 {lab=mode_b}
C {lab_pin.sym} 1810 40 0 0 {name=l96 sel=true lab=mode_b}
N 1870 70 1890 70 {lab=gnd}
C {lab_pin.sym} 1890 70 0 1 {name=l97 sel=true lab=gnd}
N 1870 40 1990 40 {lab=gnd}
C {lab_pin.sym} 1990 40 0 1 {name=l98 sel=true lab=gnd}
T {doubler one base: 0.85 / 0.75 V} 3740 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -860 0 0 {name=Mdbl1_source w=8u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 3820 -830 3840 -830 {lab=dbl1_source_tail}
C {lab_pin.sym} 3840 -830 0 1 {name=l99 sel=true lab=dbl1_source_tail}
N 3780 -860 3760 -860 {lab=pgate}
C {lab_pin.sym} 3760 -860 0 0 {name=l100 sel=true lab=pgate}
N 3820 -890 3840 -890 {lab=vcc}
C {lab_pin.sym} 3840 -890 0 1 {name=l101 sel=true lab=vcc}
N 3820 -860 3940 -860 {lab=vcc}
C {lab_pin.sym} 3940 -860 0 1 {name=l102 sel=true lab=vcc}
T {117 uA, replica 70 uA} 3910 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -710 0 0 {name=Mdbl1_source_cascode w=8u l=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 3820 -680 3840 -680 {lab=dbl1_sense}
C {lab_pin.sym} 3840 -680 0 1 {name=l103 sel=true lab=dbl1_sense}
N 3780 -710 3760 -710 {lab=pgate}
C {lab_pin.sym} 3760 -710 0 0 {name=l104 sel=true lab=pgate}
N 3820 -740 3840 -740 {lab=dbl1_source_tail}
C {lab_pin.sym} 3840 -740 0 1 {name=l105 sel=true lab=dbl1_source_tail}
N 3820 -710 3940 -710 {lab=vcc}
C {lab_pin.sym} 3940 -710 0 1 {name=l106 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -560 0 0 {name=Mdbl1_sink w=0.6u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 3820 -590 3840 -590 {lab=dbl1_sense}
C {lab_pin.sym} 3840 -590 0 1 {name=l107 sel=true lab=dbl1_sense}
N 3780 -560 3760 -560 {lab=dbl1_sense}
C {lab_pin.sym} 3760 -560 0 0 {name=l108 sel=true lab=dbl1_sense}
N 3820 -530 3840 -530 {lab=gnd}
C {lab_pin.sym} 3840 -530 0 1 {name=l109 sel=true lab=gnd}
N 3820 -560 3940 -560 {lab=gnd}
C {lab_pin.sym} 3940 -560 0 1 {name=l110 sel=true lab=gnd}
T {4:1 into the drive node} 3910 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 -860 0 0 {name=Mdbl1_pull w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4270 -830 4290 -830 {lab=dbl1_pull_tail}
C {lab_pin.sym} 4290 -830 0 1 {name=l111 sel=true lab=dbl1_pull_tail}
N 4230 -860 4210 -860 {lab=pgate}
C {lab_pin.sym} 4210 -860 0 0 {name=l112 sel=true lab=pgate}
N 4270 -890 4290 -890 {lab=vcc}
C {lab_pin.sym} 4290 -890 0 1 {name=l113 sel=true lab=vcc}
N 4270 -860 4390 -860 {lab=vcc}
C {lab_pin.sym} 4390 -860 0 1 {name=l114 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 -710 0 0 {name=Mdbl1_pull_cascode w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4270 -680 4290 -680 {lab=dbl1_drive}
C {lab_pin.sym} 4290 -680 0 1 {name=l115 sel=true lab=dbl1_drive}
N 4230 -710 4210 -710 {lab=pgate}
C {lab_pin.sym} 4210 -710 0 0 {name=l116 sel=true lab=pgate}
N 4270 -740 4290 -740 {lab=dbl1_pull_tail}
C {lab_pin.sym} 4290 -740 0 1 {name=l117 sel=true lab=dbl1_pull_tail}
N 4270 -710 4390 -710 {lab=vcc}
C {lab_pin.sym} 4390 -710 0 1 {name=l118 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 -560 0 0 {name=Mdbl1_gain w=0.6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4270 -590 4290 -590 {lab=dbl1_drive}
C {lab_pin.sym} 4290 -590 0 1 {name=l119 sel=true lab=dbl1_drive}
N 4230 -560 4210 -560 {lab=dbl1_sense}
C {lab_pin.sym} 4210 -560 0 0 {name=l120 sel=true lab=dbl1_sense}
N 4270 -530 4290 -530 {lab=gnd}
C {lab_pin.sym} 4290 -530 0 1 {name=l121 sel=true lab=gnd}
N 4270 -560 4390 -560 {lab=gnd}
C {lab_pin.sym} 4390 -560 0 1 {name=l122 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -860 0 0 {name=Mdbl1_out w=5u l=0.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 4720 -830 4740 -830 {lab=dbl1_line}
C {lab_pin.sym} 4740 -830 0 1 {name=l123 sel=true lab=dbl1_line}
N 4680 -860 4660 -860 {lab=dbl1_drive}
C {lab_pin.sym} 4660 -860 0 0 {name=l124 sel=true lab=dbl1_drive}
N 4720 -890 4740 -890 {lab=vcc}
C {lab_pin.sym} 4740 -890 0 1 {name=l125 sel=true lab=vcc}
N 4720 -860 4840 -860 {lab=vcc}
C {lab_pin.sym} 4840 -860 0 1 {name=l126 sel=true lab=vcc}
T {output, sources the load} 4810 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 4700 -710 0 0 {name=Rdbl1_zero w=0.5e-6 l=23.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 4700 -740 4700 -760 {lab=dbl1_drive}
C {lab_pin.sym} 4700 -760 0 0 {name=l127 sel=true lab=dbl1_drive}
N 4700 -680 4700 -660 {lab=dbl1_zero}
C {lab_pin.sym} 4700 -660 0 0 {name=l128 sel=true lab=dbl1_zero}
T {miller zero} 4810 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4700 -560 0 0 {name=Cdbl1_miller model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 4700 -590 4700 -610 {lab=dbl1_zero}
C {lab_pin.sym} 4700 -610 0 0 {name=l129 sel=true lab=dbl1_zero}
N 4700 -530 4700 -510 {lab=dbl1_line}
C {lab_pin.sym} 4700 -510 0 0 {name=l130 sel=true lab=dbl1_line}
C {sg13g2_pr/rppd.sym} 5150 -860 0 0 {name=Rdbl1_load w=0.5e-6 l=48.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 5150 -890 5150 -910 {lab=dbl1_line}
C {lab_pin.sym} 5150 -910 0 0 {name=l131 sel=true lab=dbl1_line}
N 5150 -830 5150 -810 {lab=gnd}
C {lab_pin.sym} 5150 -810 0 0 {name=l132 sel=true lab=gnd}
T {stable with no load} 5260 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5150 -710 0 0 {name=Rdbl1_feed w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 5150 -740 5150 -760 {lab=dbl1_line}
C {lab_pin.sym} 5150 -760 0 0 {name=l133 sel=true lab=dbl1_line}
N 5150 -680 5150 -660 {lab=vb1}
C {lab_pin.sym} 5150 -660 0 0 {name=l134 sel=true lab=vb1}
C {sg13g2_pr/cap_cmim.sym} 5150 -560 0 0 {name=Cdbl1_filter model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 5150 -590 5150 -610 {lab=vb1}
C {lab_pin.sym} 5150 -610 0 0 {name=l135 sel=true lab=vb1}
N 5150 -530 5150 -510 {lab=gnd}
C {lab_pin.sym} 5150 -510 0 0 {name=l136 sel=true lab=gnd}
T {0.5 pF, 0.25 ns} 5260 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -860 0 0 {name=Mdbl1_offset w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3370 -830 3390 -830 {lab=dbl1_offset_tail}
C {lab_pin.sym} 3390 -830 0 1 {name=l137 sel=true lab=dbl1_offset_tail}
N 3330 -860 3310 -860 {lab=pgate}
C {lab_pin.sym} 3310 -860 0 0 {name=l138 sel=true lab=pgate}
N 3370 -890 3390 -890 {lab=vcc}
C {lab_pin.sym} 3390 -890 0 1 {name=l139 sel=true lab=vcc}
N 3370 -860 3490 -860 {lab=vcc}
C {lab_pin.sym} 3490 -860 0 1 {name=l140 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -710 0 0 {name=Mdbl1_offset_cascode w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3370 -680 3390 -680 {lab=dbl1_base}
C {lab_pin.sym} 3390 -680 0 1 {name=l141 sel=true lab=dbl1_base}
N 3330 -710 3310 -710 {lab=pgate}
C {lab_pin.sym} 3310 -710 0 0 {name=l142 sel=true lab=pgate}
N 3370 -740 3390 -740 {lab=dbl1_offset_tail}
C {lab_pin.sym} 3390 -740 0 1 {name=l143 sel=true lab=dbl1_offset_tail}
N 3370 -710 3490 -710 {lab=vcc}
C {lab_pin.sym} 3490 -710 0 1 {name=l144 sel=true lab=vcc}
C {sg13g2_pr/npn13G2.sym} 3800 -260 0 0 {name=Qdbl1_replica model=npn13G2 spiceprefix=X Nx=10}
N 3820 -290 3840 -290 {lab=dbl1_sense}
C {lab_pin.sym} 3840 -290 0 1 {name=l145 sel=true lab=dbl1_sense}
N 3780 -260 3760 -260 {lab=dbl1_base}
C {lab_pin.sym} 3760 -260 0 0 {name=l146 sel=true lab=dbl1_base}
N 3820 -230 3840 -230 {lab=dbl1_emitter}
C {lab_pin.sym} 3840 -230 0 1 {name=l147 sel=true lab=dbl1_emitter}
N 3820 -260 3940 -260 {lab=gnd}
C {lab_pin.sym} 3940 -260 0 1 {name=l148 sel=true lab=gnd}
T {low density: tracks turn-on} 3910 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3350 -410 0 0 {name=Rdbl1_offset w=0.5e-6 l=3.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3350 -440 3350 -460 {lab=dbl1_base}
C {lab_pin.sym} 3350 -460 0 0 {name=l149 sel=true lab=dbl1_base}
N 3350 -380 3350 -360 {lab=dbl1_line}
C {lab_pin.sym} 3350 -360 0 0 {name=l150 sel=true lab=dbl1_line}
T {line sits below the base} 3460 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4250 -260 0 0 {name=Cdbl1_base model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 4250 -290 4250 -310 {lab=dbl1_base}
C {lab_pin.sym} 4250 -310 0 0 {name=l151 sel=true lab=dbl1_base}
N 4250 -230 4250 -210 {lab=dbl1_line}
C {lab_pin.sym} 4250 -210 0 0 {name=l152 sel=true lab=dbl1_line}
C {sg13g2_pr/rppd.sym} 3800 -110 0 0 {name=Rdbl1_emitter w=1e-6 l=3.71e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3800 -140 3800 -160 {lab=dbl1_emitter}
C {lab_pin.sym} 3800 -160 0 0 {name=l153 sel=true lab=dbl1_emitter}
N 3800 -80 3800 -60 {lab=dbl1_trim}
C {lab_pin.sym} 3800 -60 0 0 {name=l154 sel=true lab=dbl1_trim}
C {sg13g2_pr/rppd.sym} 3800 40 0 0 {name=Rdbl1_emitter_high w=0.5e-6 l=2.51e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3800 10 3800 -10 {lab=dbl1_trim}
C {lab_pin.sym} 3800 -10 0 0 {name=l155 sel=true lab=dbl1_trim}
N 3800 70 3800 90 {lab=gnd}
C {lab_pin.sym} 3800 90 0 0 {name=l156 sel=true lab=gnd}
T {+100 mV in high-output} 3910 -22 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4250 40 0 0 {name=Mdbl1_switch w=5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 4270 10 4290 10 {lab=dbl1_trim}
C {lab_pin.sym} 4290 10 0 1 {name=l157 sel=true lab=dbl1_trim}
N 4230 40 4210 40 {lab=mode_b}
C {lab_pin.sym} 4210 40 0 0 {name=l158 sel=true lab=mode_b}
N 4270 70 4290 70 {lab=gnd}
C {lab_pin.sym} 4290 70 0 1 {name=l159 sel=true lab=gnd}
N 4270 40 4390 40 {lab=gnd}
C {lab_pin.sym} 4390 40 0 1 {name=l160 sel=true lab=gnd}
T {doubler two base: 0.95 / 0.80 V} 6140 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -860 0 0 {name=Mdbl2_source w=8u l=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 6220 -830 6240 -830 {lab=dbl2_source_tail}
C {lab_pin.sym} 6240 -830 0 1 {name=l161 sel=true lab=dbl2_source_tail}
N 6180 -860 6160 -860 {lab=pgate}
C {lab_pin.sym} 6160 -860 0 0 {name=l162 sel=true lab=pgate}
N 6220 -890 6240 -890 {lab=vcc}
C {lab_pin.sym} 6240 -890 0 1 {name=l163 sel=true lab=vcc}
N 6220 -860 6340 -860 {lab=vcc}
C {lab_pin.sym} 6340 -860 0 1 {name=l164 sel=true lab=vcc}
T {117 uA, replica 70 uA} 6310 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -710 0 0 {name=Mdbl2_source_cascode w=8u l=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 6220 -680 6240 -680 {lab=dbl2_sense}
C {lab_pin.sym} 6240 -680 0 1 {name=l165 sel=true lab=dbl2_sense}
N 6180 -710 6160 -710 {lab=pgate}
C {lab_pin.sym} 6160 -710 0 0 {name=l166 sel=true lab=pgate}
N 6220 -740 6240 -740 {lab=dbl2_source_tail}
C {lab_pin.sym} 6240 -740 0 1 {name=l167 sel=true lab=dbl2_source_tail}
N 6220 -710 6340 -710 {lab=vcc}
C {lab_pin.sym} 6340 -710 0 1 {name=l168 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -560 0 0 {name=Mdbl2_sink w=0.6u l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 6220 -590 6240 -590 {lab=dbl2_sense}
C {lab_pin.sym} 6240 -590 0 1 {name=l169 sel=true lab=dbl2_sense}
N 6180 -560 6160 -560 {lab=dbl2_sense}
C {lab_pin.sym} 6160 -560 0 0 {name=l170 sel=true lab=dbl2_sense}
N 6220 -530 6240 -530 {lab=gnd}
C {lab_pin.sym} 6240 -530 0 1 {name=l171 sel=true lab=gnd}
N 6220 -560 6340 -560 {lab=gnd}
C {lab_pin.sym} 6340 -560 0 1 {name=l172 sel=true lab=gnd}
T {4:1 into the drive node} 6310 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6650 -860 0 0 {name=Mdbl2_pull w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6670 -830 6690 -830 {lab=dbl2_pull_tail}
C {lab_pin.sym} 6690 -830 0 1 {name=l173 sel=true lab=dbl2_pull_tail}
N 6630 -860 6610 -860 {lab=pgate}
C {lab_pin.sym} 6610 -860 0 0 {name=l174 sel=true lab=pgate}
N 6670 -890 6690 -890 {lab=vcc}
C {lab_pin.sym} 6690 -890 0 1 {name=l175 sel=true lab=vcc}
N 6670 -860 6790 -860 {lab=vcc}
C {lab_pin.sym} 6790 -860 0 1 {name=l176 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 6650 -710 0 0 {name=Mdbl2_pull_cascode w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6670 -680 6690 -680 {lab=dbl2_drive}
C {lab_pin.sym} 6690 -680 0 1 {name=l177 sel=true lab=dbl2_drive}
N 6630 -710 6610 -710 {lab=pgate}
C {lab_pin.sym} 6610 -710 0 0 {name=l178 sel=true lab=pgate}
N 6670 -740 6690 -740 {lab=dbl2_pull_tail}
C {lab_pin.sym} 6690 -740 0 1 {name=l179 sel=true lab=dbl2_pull_tail}
N 6670 -710 6790 -710 {lab=vcc}
C {lab_pin.sym} 6790 -710 0 1 {name=l180 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 -560 0 0 {name=Mdbl2_gain w=0.6u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6670 -590 6690 -590 {lab=dbl2_drive}
C {lab_pin.sym} 6690 -590 0 1 {name=l181 sel=true lab=dbl2_drive}
N 6630 -560 6610 -560 {lab=dbl2_sense}
C {lab_pin.sym} 6610 -560 0 0 {name=l182 sel=true lab=dbl2_sense}
N 6670 -530 6690 -530 {lab=gnd}
C {lab_pin.sym} 6690 -530 0 1 {name=l183 sel=true lab=gnd}
N 6670 -560 6790 -560 {lab=gnd}
C {lab_pin.sym} 6790 -560 0 1 {name=l184 sel=true lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 7100 -860 0 0 {name=Mdbl2_out w=5u l=0.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 7120 -830 7140 -830 {lab=dbl2_line}
C {lab_pin.sym} 7140 -830 0 1 {name=l185 sel=true lab=dbl2_line}
N 7080 -860 7060 -860 {lab=dbl2_drive}
C {lab_pin.sym} 7060 -860 0 0 {name=l186 sel=true lab=dbl2_drive}
N 7120 -890 7140 -890 {lab=vcc}
C {lab_pin.sym} 7140 -890 0 1 {name=l187 sel=true lab=vcc}
N 7120 -860 7240 -860 {lab=vcc}
C {lab_pin.sym} 7240 -860 0 1 {name=l188 sel=true lab=vcc}
T {output, sources the load} 7210 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7100 -710 0 0 {name=Rdbl2_zero w=0.5e-6 l=23.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 7100 -740 7100 -760 {lab=dbl2_drive}
C {lab_pin.sym} 7100 -760 0 0 {name=l189 sel=true lab=dbl2_drive}
N 7100 -680 7100 -660 {lab=dbl2_zero}
C {lab_pin.sym} 7100 -660 0 0 {name=l190 sel=true lab=dbl2_zero}
T {miller zero} 7210 -772 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 7100 -560 0 0 {name=Cdbl2_miller model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
N 7100 -590 7100 -610 {lab=dbl2_zero}
C {lab_pin.sym} 7100 -610 0 0 {name=l191 sel=true lab=dbl2_zero}
N 7100 -530 7100 -510 {lab=dbl2_line}
C {lab_pin.sym} 7100 -510 0 0 {name=l192 sel=true lab=dbl2_line}
C {sg13g2_pr/rppd.sym} 7550 -860 0 0 {name=Rdbl2_load w=0.5e-6 l=48.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 7550 -890 7550 -910 {lab=dbl2_line}
C {lab_pin.sym} 7550 -910 0 0 {name=l193 sel=true lab=dbl2_line}
N 7550 -830 7550 -810 {lab=gnd}
C {lab_pin.sym} 7550 -810 0 0 {name=l194 sel=true lab=gnd}
T {stable with no load} 7660 -922 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7550 -710 0 0 {name=Rdbl2_feed w=0.5e-6 l=0.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 7550 -740 7550 -760 {lab=dbl2_line}
C {lab_pin.sym} 7550 -760 0 0 {name=l195 sel=true lab=dbl2_line}
N 7550 -680 7550 -660 {lab=vb2}
C {lab_pin.sym} 7550 -660 0 0 {name=l196 sel=true lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 7550 -560 0 0 {name=Cdbl2_filter model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 7550 -590 7550 -610 {lab=vb2}
C {lab_pin.sym} 7550 -610 0 0 {name=l197 sel=true lab=vb2}
N 7550 -530 7550 -510 {lab=gnd}
C {lab_pin.sym} 7550 -510 0 0 {name=l198 sel=true lab=gnd}
T {0.5 pF, 0.25 ns} 7660 -622 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 -860 0 0 {name=Mdbl2_offset w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5770 -830 5790 -830 {lab=dbl2_offset_tail}
C {lab_pin.sym} 5790 -830 0 1 {name=l199 sel=true lab=dbl2_offset_tail}
N 5730 -860 5710 -860 {lab=pgate}
C {lab_pin.sym} 5710 -860 0 0 {name=l200 sel=true lab=pgate}
N 5770 -890 5790 -890 {lab=vcc}
C {lab_pin.sym} 5790 -890 0 1 {name=l201 sel=true lab=vcc}
N 5770 -860 5890 -860 {lab=vcc}
C {lab_pin.sym} 5890 -860 0 1 {name=l202 sel=true lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 5750 -710 0 0 {name=Mdbl2_offset_cascode w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5770 -680 5790 -680 {lab=dbl2_base}
C {lab_pin.sym} 5790 -680 0 1 {name=l203 sel=true lab=dbl2_base}
N 5730 -710 5710 -710 {lab=pgate}
C {lab_pin.sym} 5710 -710 0 0 {name=l204 sel=true lab=pgate}
N 5770 -740 5790 -740 {lab=dbl2_offset_tail}
C {lab_pin.sym} 5790 -740 0 1 {name=l205 sel=true lab=dbl2_offset_tail}
N 5770 -710 5890 -710 {lab=vcc}
C {lab_pin.sym} 5890 -710 0 1 {name=l206 sel=true lab=vcc}
C {sg13g2_pr/npn13G2.sym} 6200 -260 0 0 {name=Qdbl2_replica model=npn13G2 spiceprefix=X Nx=10}
N 6220 -290 6240 -290 {lab=dbl2_sense}
C {lab_pin.sym} 6240 -290 0 1 {name=l207 sel=true lab=dbl2_sense}
N 6180 -260 6160 -260 {lab=dbl2_base}
C {lab_pin.sym} 6160 -260 0 0 {name=l208 sel=true lab=dbl2_base}
N 6220 -230 6240 -230 {lab=dbl2_emitter}
C {lab_pin.sym} 6240 -230 0 1 {name=l209 sel=true lab=dbl2_emitter}
N 6220 -260 6340 -260 {lab=gnd}
C {lab_pin.sym} 6340 -260 0 1 {name=l210 sel=true lab=gnd}
T {low density: tracks turn-on} 6310 -322 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 5750 -410 0 0 {name=Rdbl2_offset w=0.5e-6 l=3.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 5750 -440 5750 -460 {lab=dbl2_base}
C {lab_pin.sym} 5750 -460 0 0 {name=l211 sel=true lab=dbl2_base}
N 5750 -380 5750 -360 {lab=dbl2_line}
C {lab_pin.sym} 5750 -360 0 0 {name=l212 sel=true lab=dbl2_line}
T {line sits below the base} 5860 -472 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 6650 -260 0 0 {name=Cdbl2_base model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 6650 -290 6650 -310 {lab=dbl2_base}
C {lab_pin.sym} 6650 -310 0 0 {name=l213 sel=true lab=dbl2_base}
N 6650 -230 6650 -210 {lab=dbl2_line}
C {lab_pin.sym} 6650 -210 0 0 {name=l214 sel=true lab=dbl2_line}
C {sg13g2_pr/rppd.sym} 6200 -110 0 0 {name=Rdbl2_emitter w=0.5e-6 l=2.92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 6200 -140 6200 -160 {lab=dbl2_emitter}
C {lab_pin.sym} 6200 -160 0 0 {name=l215 sel=true lab=dbl2_emitter}
N 6200 -80 6200 -60 {lab=dbl2_trim}
C {lab_pin.sym} 6200 -60 0 0 {name=l216 sel=true lab=dbl2_trim}
C {sg13g2_pr/rppd.sym} 6200 40 0 0 {name=Rdbl2_emitter_high w=0.5e-6 l=3.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 6200 10 6200 -10 {lab=dbl2_trim}
C {lab_pin.sym} 6200 -10 0 0 {name=l217 sel=true lab=dbl2_trim}
N 6200 70 6200 90 {lab=gnd}
C {lab_pin.sym} 6200 90 0 0 {name=l218 sel=true lab=gnd}
T {+150 mV in high-output} 6310 -22 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 40 0 0 {name=Mdbl2_switch w=5u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
N 6670 10 6690 10 {lab=dbl2_trim}
C {lab_pin.sym} 6690 10 0 1 {name=l219 sel=true lab=dbl2_trim}
N 6630 40 6610 40 {lab=mode_b}
C {lab_pin.sym} 6610 40 0 0 {name=l220 sel=true lab=mode_b}
N 6670 70 6690 70 {lab=gnd}
C {lab_pin.sym} 6690 70 0 1 {name=l221 sel=true lab=gnd}
N 6670 40 6790 40 {lab=gnd}
C {lab_pin.sym} 6790 40 0 1 {name=l222 sel=true lab=gnd}
