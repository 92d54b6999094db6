v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Front-end bias} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vgn}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vcn}
C {opin.sym} -400 -170 0 0 {name=p6 lab=vcp}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=vref_filtered}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vcm}
C {opin.sym} -400 -50 0 0 {name=p10 lab=vcm_sc}
T {replica} -40 -70 0 0 0.3 0.3 {}
T {Q_B as 2 units runs at the current density of Q1} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=N3 l=15u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of N1, so vbp slews with I_PTAT/2} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vgn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=qb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=qb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=PB l=8u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {two bias units} 760 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdda}
T {V_REF} -40 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=PR l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias unit} -20 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=vref}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/npn13G2.sym} 260 280 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 250 0 1 {name=l21 lab=vref}
C {lab_pin.sym} 240 280 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 280 310 0 1 {name=l23 lab=qr}
C {lab_pin.sym} 280 280 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 280 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 250 0 1 {name=l25 lab=qr}
C {lab_pin.sym} 500 280 0 0 {name=l26 lab=qr}
C {lab_pin.sym} 540 310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 280 0 1 {name=l28 lab=vss}
T {vcm} -40 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=PM l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias unit} -20 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -20 560 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 20 590 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 20 560 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/npn13G2.sym} 260 560 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 530 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 240 560 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 280 590 0 1 {name=l35 lab=qm}
C {lab_pin.sym} 280 560 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 560 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 530 0 1 {name=l37 lab=qm}
C {lab_pin.sym} 500 560 0 0 {name=l38 lab=qm}
C {lab_pin.sym} 540 590 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 560 0 1 {name=l40 lab=vss}
T {NMOS cascode bias} -40 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=PN l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias unit} -20 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -20 840 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=vcn}
C {lab_pin.sym} 20 840 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 840 0 0 {name=NBC l=25u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sets 0.2 to 0.3 V on N1, which leaves NC2 0.2 V under V_REF at 110 C} 240 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 810 0 1 {name=l45 lab=vcn}
C {lab_pin.sym} 240 840 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 280 870 0 1 {name=l47 lab=qcn}
C {lab_pin.sym} 280 840 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 840 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 810 0 1 {name=l49 lab=qcn}
C {lab_pin.sym} 500 840 0 0 {name=l50 lab=qcn}
C {lab_pin.sym} 540 870 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 840 0 1 {name=l52 lab=vss}
T {PMOS cascode bias} -40 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=PS l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias unit} -20 1165 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1090 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} -20 1120 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 20 1150 0 1 {name=l55 lab=vbn}
C {lab_pin.sym} 20 1120 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1120 0 0 {name=NBN l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l57 lab=vbn}
C {lab_pin.sym} 240 1120 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 280 1150 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 280 1120 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1120 0 0 {name=NSB l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 500 1120 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 540 1150 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 540 1120 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1120 0 0 {name=PBC l=160u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 1/160 keeps the signal units 0.15 to 0.26 V above their overdrive (signoff sim loop, schematic, three corners and slow MOS at 110 C, 2.97 V)} 760 1165 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1090 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 760 1120 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 800 1150 0 1 {name=l67 lab=vcp}
C {lab_pin.sym} 800 1120 0 1 {name=l68 lab=vdda}
T {V_REF filter} -40 1330 0 0 0.3 0.3 {}
T {V_REF follows vgn through N3 at 0.7 V/V, so it is filtered near 100 kHz to keep that positive path out of the loop} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RF w=0.5u l=200u model=rppd body=vss spiceprefix=X b=30 m=1}
T {3.2 MOhm in one bent resistor} -20 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1370 0 1 {name=l69 lab=vref}
C {lab_pin.sym} 0 1430 0 1 {name=l70 lab=vref_filtered}
C {sg13g2_pr/cap_cmim.sym} 260 1400 0 0 {name=CF model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF} 240 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 1370 0 1 {name=l71 lab=vref_filtered}
C {lab_pin.sym} 260 1430 0 1 {name=l72 lab=vss}
T {wire loads} -40 1610 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1680 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1650 0 1 {name=l73 lab=vbp}
C {lab_pin.sym} 0 1710 0 1 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1680 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1650 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 260 1710 0 1 {name=l76 lab=vss}
T {vcm_sc} 1000 490 0 0 0.3 0.3 {}
T {reference of sc_int2 alone, so its sampling charge stays off vcm} 1000 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 560 0 0 {name=PMS l=8u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {two bias units, so the stack charges its 5 pF within the settling window at slow_cold} 1020 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 530 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 1020 560 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1060 590 0 1 {name=l79 lab=vcm_sc}
C {lab_pin.sym} 1060 560 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/npn13G2.sym} 1300 560 0 0 {name=QMS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 530 0 1 {name=l81 lab=vcm_sc}
C {lab_pin.sym} 1280 560 0 0 {name=l82 lab=vcm_sc}
C {lab_pin.sym} 1320 590 0 1 {name=l83 lab=qms}
C {lab_pin.sym} 1320 560 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 560 0 0 {name=QMS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 530 0 1 {name=l85 lab=qms}
C {lab_pin.sym} 1540 560 0 0 {name=l86 lab=qms}
C {lab_pin.sym} 1580 590 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 560 0 1 {name=l88 lab=vss}
T {parallel diodes, at the current density of vcm's stack, so vcm_sc sits at vcm} 1280 645 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1300 720 0 0 {name=QMS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 690 0 1 {name=l89 lab=vcm_sc}
C {lab_pin.sym} 1280 720 0 0 {name=l90 lab=vcm_sc}
C {lab_pin.sym} 1320 750 0 1 {name=l91 lab=qms}
C {lab_pin.sym} 1320 720 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 720 0 0 {name=QMS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 690 0 1 {name=l93 lab=qms}
C {lab_pin.sym} 1540 720 0 0 {name=l94 lab=qms}
C {lab_pin.sym} 1580 750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1580 720 0 1 {name=l96 lab=vss}
