v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -580 0 0 {name=p5 lab=ph1}
C {opin.sym} -400 -550 0 0 {name=p6 lab=ph1_b}
C {opin.sym} -400 -520 0 0 {name=p7 lab=ph2}
C {opin.sym} -400 -490 0 0 {name=p8 lab=ph2_b}
C {opin.sym} -400 -460 0 0 {name=p9 lab=latch}
T {While en_b is high the arming latch holds latch low, so the comparator rests in its reset phase.
It arms on the first high ck after enable, so the first evaluation always follows a full precharge.} 0 -420 0 0 0.2 0.2 {}
T {input inverter, drives one gate} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ck_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=ck_n}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {ph1 gate, NOR of ck_n and ph2} 200 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=ck_n}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=nor1_x}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=nor1_x}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=ph2}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=ph1_n}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -150 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l17 lab=ph1_n}
C {lab_pin.sym} 180 -150 0 0 {name=l18 lab=ck_n}
C {lab_pin.sym} 220 -120 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l21 lab=ph1_n}
C {lab_pin.sym} 380 -150 0 0 {name=l22 lab=ph2}
C {lab_pin.sym} 420 -120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -150 0 1 {name=l24 lab=vss}
T {ph1 delay inverters, l = 1u sets the non-overlap gap} 600 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 580 -300 0 0 {name=l26 lab=ph1_n}
C {lab_pin.sym} 620 -270 0 1 {name=l27 lab=ph1_b}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l29 lab=ph1_b}
C {lab_pin.sym} 580 -150 0 0 {name=l30 lab=ph1_n}
C {lab_pin.sym} 620 -120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=ph1_b}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=ph1}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l37 lab=ph1}
C {lab_pin.sym} 780 -150 0 0 {name=l38 lab=ph1_b}
C {lab_pin.sym} 820 -120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 -150 0 1 {name=l40 lab=vss}
T {ph2 gate, NOR of ck and ph1} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 180 60 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 220 90 0 1 {name=l43 lab=nor2_x}
C {lab_pin.sym} 220 60 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 60 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l45 lab=nor2_x}
C {lab_pin.sym} 380 60 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 420 90 0 1 {name=l47 lab=ph2_n}
C {lab_pin.sym} 420 60 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 210 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 180 0 1 {name=l49 lab=ph2_n}
C {lab_pin.sym} 180 210 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 220 240 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 210 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 210 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l53 lab=ph2_n}
C {lab_pin.sym} 380 210 0 0 {name=l54 lab=ph1}
C {lab_pin.sym} 420 240 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 210 0 1 {name=l56 lab=vss}
T {ph2 delay inverters} 600 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=M15 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 580 60 0 0 {name=l58 lab=ph2_n}
C {lab_pin.sym} 620 90 0 1 {name=l59 lab=ph2_b}
C {lab_pin.sym} 620 60 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 210 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l61 lab=ph2_b}
C {lab_pin.sym} 580 210 0 0 {name=l62 lab=ph2_n}
C {lab_pin.sym} 620 240 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 210 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 780 60 0 0 {name=l66 lab=ph2_b}
C {lab_pin.sym} 820 90 0 1 {name=l67 lab=ph2}
C {lab_pin.sym} 820 60 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 210 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l69 lab=ph2}
C {lab_pin.sym} 780 210 0 0 {name=l70 lab=ph2_b}
C {lab_pin.sym} 820 240 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 210 0 1 {name=l72 lab=vss}
T {arming latch, set by ck, cleared by en_b} 1000 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l73 lab=vdda}
C {lab_pin.sym} 980 -300 0 0 {name=l74 lab=armed}
C {lab_pin.sym} 1020 -270 0 1 {name=l75 lab=arm_x}
C {lab_pin.sym} 1020 -300 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l77 lab=arm_x}
C {lab_pin.sym} 1180 -300 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 1220 -270 0 1 {name=l79 lab=armed_b}
C {lab_pin.sym} 1220 -300 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l81 lab=armed_b}
C {lab_pin.sym} 980 -150 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1020 -120 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1020 -150 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l85 lab=armed_b}
C {lab_pin.sym} 1180 -150 0 0 {name=l86 lab=armed}
C {lab_pin.sym} 1220 -120 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1380 -300 0 0 {name=l90 lab=en_b}
C {lab_pin.sym} 1420 -270 0 1 {name=l91 lab=arm_y}
C {lab_pin.sym} 1420 -300 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l93 lab=arm_y}
C {lab_pin.sym} 1580 -300 0 0 {name=l94 lab=armed_b}
C {lab_pin.sym} 1620 -270 0 1 {name=l95 lab=armed}
C {lab_pin.sym} 1620 -300 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l97 lab=armed}
C {lab_pin.sym} 1380 -150 0 0 {name=l98 lab=en_b}
C {lab_pin.sym} 1420 -120 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -150 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l101 lab=armed}
C {lab_pin.sym} 1580 -150 0 0 {name=l102 lab=armed_b}
C {lab_pin.sym} 1620 -120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 -150 0 1 {name=l104 lab=vss}
T {comparator clock, NOR of ck and armed_b, ck next to the output} 1000 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 60 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 980 60 0 0 {name=l106 lab=armed_b}
C {lab_pin.sym} 1020 90 0 1 {name=l107 lab=latch_x}
C {lab_pin.sym} 1020 60 0 1 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 60 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l109 lab=latch_x}
C {lab_pin.sym} 1180 60 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1220 90 0 1 {name=l111 lab=latch}
C {lab_pin.sym} 1220 60 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 210 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 1 {name=l113 lab=latch}
C {lab_pin.sym} 980 210 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1020 240 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1020 210 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 210 0 0 {name=M30 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l117 lab=latch}
C {lab_pin.sym} 1180 210 0 0 {name=l118 lab=armed_b}
C {lab_pin.sym} 1220 240 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 210 0 1 {name=l120 lab=vss}
T {wire loads of the phase lines across the modulator} 1800 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 1 {name=l121 lab=ph1}
C {lab_pin.sym} 1800 -270 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l123 lab=ph1_b}
C {lab_pin.sym} 1900 -270 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l125 lab=ph2}
C {lab_pin.sym} 2000 -270 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l127 lab=ph2_b}
C {lab_pin.sym} 2100 -270 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 1 {name=l129 lab=latch}
C {lab_pin.sym} 2200 -270 0 1 {name=l130 lab=vss}
