v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Front-end amplifier} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vref_filtered}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=d2}
C {opin.sym} -400 -140 0 0 {name=p7 lab=vgn}
T {tail} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=8u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
T {8 bias units, 1 uA} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {input pair} -40 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MI1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, gm about 12 uS} -20 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=vref_filtered}
C {lab_pin.sym} 20 310 0 1 {name=l7 lab=na}
C {lab_pin.sym} 20 280 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 280 0 0 {name=MI2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to MI1} 240 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 250 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 240 280 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 280 310 0 1 {name=l11 lab=vgn}
C {lab_pin.sym} 280 280 0 1 {name=l12 lab=vdda}
T {load mirror} -40 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l13 lab=na}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=na}
C {lab_pin.sym} 20 590 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 560 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 530 0 1 {name=l17 lab=vgn}
C {lab_pin.sym} 240 560 0 0 {name=l18 lab=na}
C {lab_pin.sym} 280 590 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 560 0 1 {name=l20 lab=vss}
T {compensation} -40 770 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RZ w=0.5u l=270u model=rppd body=vss spiceprefix=X b=1 m=1}
T {about 280 kOhm, its zero near the lower vgp pole of the long signal units and their wiring} -20 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 810 0 1 {name=l21 lab=vgn}
C {lab_pin.sym} 0 870 0 1 {name=l22 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 260 840 0 0 {name=CC model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
T {6 pF} 240 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 810 0 1 {name=l23 lab=d2}
C {lab_pin.sym} 260 870 0 1 {name=l24 lab=cz}
T {power-down clamp} -40 1050 0 0 0.3 0.3 {}
T {empties C_c in power-down, which R_z would otherwise hold for microseconds} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MCZ l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l25 lab=cz}
C {lab_pin.sym} -20 1120 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 20 1150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l28 lab=vss}
T {wire loads} -40 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 0 1430 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1370 0 1 {name=l31 lab=na}
C {lab_pin.sym} 260 1430 0 1 {name=l32 lab=vss}
