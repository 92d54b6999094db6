v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Front-end start-up} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=en_b}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 -170 0 0 {name=p6 lab=vgp}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=vgn}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=d2}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vref}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=vref_filtered}
C {iopin.sym} -400 -20 0 0 {name=p11 lab=vcp}
T {power-down clamps} -40 -70 0 0 0.3 0.3 {}
T {every start begins from the same state} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MCP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2u length for low leakage} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vgp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MCB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MCN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vgn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MCD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MCF l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vref_filtered}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {current detector latch} -40 210 0 0 0.3 0.3 {}
T {latched off once the replica runs, and re-armed by the reference sink} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MR l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=x}
C {lab_pin.sym} -20 280 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 20 310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 280 0 0 {name=MK l=8u w=2u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
T {12 bias units, 1.5 uA when running} 240 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 250 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 240 280 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 280 310 0 1 {name=l27 lab=x}
C {lab_pin.sym} 280 280 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MD2 l=140u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA against MK, a third of its final current} 500 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 250 0 1 {name=l29 lab=x}
C {lab_pin.sym} 500 280 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 540 310 0 1 {name=l31 lab=md}
C {lab_pin.sym} 540 280 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 280 0 0 {name=MD1 l=140u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {equal to MD2} 760 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 250 0 1 {name=l33 lab=md}
C {lab_pin.sym} 760 280 0 0 {name=l34 lab=en}
C {lab_pin.sym} 800 310 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 280 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong, so a re-arm presets d2 soon after MS1 turns on} 1020 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 250 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1020 280 0 0 {name=l38 lab=x}
C {lab_pin.sym} 1060 310 0 1 {name=l39 lab=xb}
C {lab_pin.sym} 1060 280 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 280 0 0 {name=MIN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, threshold 1.9 to 2.6 V over the corners} 1280 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 250 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 1280 280 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1320 310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 280 0 1 {name=l44 lab=vss}
T {re-arm reference} 1500 210 0 0 0.3 0.3 {}
T {A weak sink on x that flows whenever the sensor is enabled. If the loop starves after the one-shot has fired, MK falls below it and x falls, which re-arms the start-up.} 1500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 280 0 0 {name=MRS l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {off in power-down} 1540 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 250 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 1540 280 0 0 {name=l64 lab=en_b}
C {lab_pin.sym} 1580 310 0 1 {name=l65 lab=rs1}
C {lab_pin.sym} 1580 280 0 1 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 280 0 0 {name=MRP1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {strong-inversion diode stack, 8 to 40 nA over the corners} 1800 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 250 0 1 {name=l67 lab=rs1}
C {lab_pin.sym} 1800 280 0 0 {name=l68 lab=rs2}
C {lab_pin.sym} 1840 310 0 1 {name=l69 lab=rs2}
C {lab_pin.sym} 1840 280 0 1 {name=l70 lab=rs1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 280 0 0 {name=MRP2 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {own well, no body effect} 2060 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 250 0 1 {name=l71 lab=rs2}
C {lab_pin.sym} 2060 280 0 0 {name=l72 lab=rs3}
C {lab_pin.sym} 2100 310 0 1 {name=l73 lab=rs3}
C {lab_pin.sym} 2100 280 0 1 {name=l74 lab=rs2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 280 0 0 {name=MRN l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 250 0 1 {name=l75 lab=rs3}
C {lab_pin.sym} 2320 280 0 0 {name=l76 lab=rs3}
C {lab_pin.sym} 2360 310 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2360 280 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 280 0 0 {name=MRM l=100u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {five times MRN, above MK in the starved state. Running, it takes from 3 % of MK (slow MOS, fast passives) to 22 % of MK (fast MOS, slow passives, -20 C, 3.63 V)} 2580 325 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 250 0 1 {name=l79 lab=x}
C {lab_pin.sym} 2580 280 0 0 {name=l80 lab=rs3}
C {lab_pin.sym} 2620 310 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2620 280 0 1 {name=l82 lab=vss}
T {start-up source} -40 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} -20 560 0 0 {name=l46 lab=x}
C {lab_pin.sym} 20 590 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 20 560 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 560 0 0 {name=MS2 l=15u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {limits the source to 2.4 to 3 uA} 240 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 530 0 1 {name=l49 lab=s1}
C {lab_pin.sym} 240 560 0 0 {name=l50 lab=en_b}
C {lab_pin.sym} 280 590 0 1 {name=l51 lab=vgn}
C {lab_pin.sym} 280 560 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 560 560 0 0 {name=CK model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF. When the latch flips, xb falls by vdda and takes off vgn the overshoot that the source built up while vbp lagged} 540 605 0 0 0.15 0.15 {}
C {lab_pin.sym} 560 530 0 1 {name=l107 lab=vgn}
C {lab_pin.sym} 560 590 0 1 {name=l108 lab=xb}
T {d2 preset} -40 770 0 0 0.3 0.3 {}
T {d2 follows V_REF from enable until the latch flips} -40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MSD1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l53 lab=d2}
C {lab_pin.sym} -20 840 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 20 870 0 1 {name=l55 lab=sd}
C {lab_pin.sym} 20 840 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 840 0 0 {name=MSD2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 810 0 1 {name=l57 lab=sd}
C {lab_pin.sym} 240 840 0 0 {name=l58 lab=en}
C {lab_pin.sym} 280 870 0 1 {name=l59 lab=vref}
C {lab_pin.sym} 280 840 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MSF l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bypasses the V_REF filter while the start-up runs, so d2, V_REF and the OTA input agree when the latch flips} 500 885 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 810 0 1 {name=l103 lab=vref_filtered}
C {lab_pin.sym} 500 840 0 0 {name=l104 lab=xb}
C {lab_pin.sym} 540 870 0 1 {name=l105 lab=vref}
C {lab_pin.sym} 540 840 0 1 {name=l106 lab=vss}
T {PMOS cascode preset} -40 1050 0 0 0.3 0.3 {}
T {Hold vcp low from enable until the latch flips, so the PMOS cascodes conduct as soon as vgn rises. Fed from vbp alone, vcp comes down only after the replica, and the latch would release d2 while the PMOS side still carried nothing.} -40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MPV1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong against PBC, which gives under 1 uA at full VSG} -20 1165 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1090 0 1 {name=l109 lab=vcp}
C {lab_pin.sym} -20 1120 0 0 {name=l110 lab=xb}
C {lab_pin.sym} 20 1150 0 1 {name=l111 lab=pv}
C {lab_pin.sym} 20 1120 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1120 0 0 {name=MPV2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {off in power-down, where xb is high} 240 1165 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 1090 0 1 {name=l113 lab=pv}
C {lab_pin.sym} 240 1120 0 0 {name=l114 lab=en}
C {lab_pin.sym} 280 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 280 1120 0 1 {name=l116 lab=vss}
T {wire loads} -40 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l61 lab=x}
C {lab_pin.sym} 0 1430 0 1 {name=l62 lab=vss}
