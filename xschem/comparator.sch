v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with set-reset latch} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -610 0 0 {name=p9 lab=latch}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=v2}
C {ipin.sym} -400 -550 0 0 {name=p5 lab=v1}
C {ipin.sym} -400 -520 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -490 0 0 {name=p7 lab=bs}
C {opin.sym} -400 -460 0 0 {name=p8 lab=bs_b}
T {Keep the tail weak, so that p and q fall slowly enough for the input pairs to set the decision.} 0 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MT l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=latch}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
T {v2 input, unit weight} -200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M1A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l5 lab=p}
C {lab_pin.sym} -220 0 0 0 {name=l6 lab=v2}
C {lab_pin.sym} -180 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 0 0 1 {name=l8 lab=vss}
T {v1 input, weight k = 1 for a (1 - 1/z)^2 noise transfer} -400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=M1B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l9 lab=p}
C {lab_pin.sym} -420 0 0 0 {name=l10 lab=v1}
C {lab_pin.sym} -380 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -380 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2A l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=q}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=vcm}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
T {regeneration} -200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -150 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -180 0 1 {name=l21 lab=on}
C {lab_pin.sym} -220 -150 0 0 {name=l22 lab=op}
C {lab_pin.sym} -180 -120 0 1 {name=l23 lab=p}
C {lab_pin.sym} -180 -150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -150 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l25 lab=op}
C {lab_pin.sym} 180 -150 0 0 {name=l26 lab=on}
C {lab_pin.sym} 220 -120 0 1 {name=l27 lab=q}
C {lab_pin.sym} 220 -150 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} -220 -300 0 0 {name=l30 lab=op}
C {lab_pin.sym} -180 -270 0 1 {name=l31 lab=on}
C {lab_pin.sym} -180 -300 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 180 -300 0 0 {name=l34 lab=on}
C {lab_pin.sym} 220 -270 0 1 {name=l35 lab=op}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=vdda}
T {reset switches, minimum size} -600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} -620 -400 0 0 {name=l38 lab=latch}
C {lab_pin.sym} -580 -370 0 1 {name=l39 lab=on}
C {lab_pin.sym} -580 -400 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -420 -400 0 0 {name=l42 lab=latch}
C {lab_pin.sym} -380 -370 0 1 {name=l43 lab=op}
C {lab_pin.sym} -380 -400 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 380 -400 0 0 {name=l46 lab=latch}
C {lab_pin.sym} 420 -370 0 1 {name=l47 lab=p}
C {lab_pin.sym} 420 -400 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l50 lab=latch}
C {lab_pin.sym} 620 -370 0 1 {name=l51 lab=q}
C {lab_pin.sym} 620 -400 0 1 {name=l52 lab=vdda}
T {output buffers of the StrongARM, equal loads in both states so the comparator has no memory} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 780 -400 0 0 {name=l54 lab=op}
C {lab_pin.sym} 820 -370 0 1 {name=l55 lab=set}
C {lab_pin.sym} 820 -400 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -250 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l57 lab=set}
C {lab_pin.sym} 780 -250 0 0 {name=l58 lab=op}
C {lab_pin.sym} 820 -220 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 -250 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 980 -400 0 0 {name=l62 lab=on}
C {lab_pin.sym} 1020 -370 0 1 {name=l63 lab=reset}
C {lab_pin.sym} 1020 -400 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l65 lab=reset}
C {lab_pin.sym} 980 -250 0 0 {name=l66 lab=on}
C {lab_pin.sym} 1020 -220 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l68 lab=vss}
T {set-reset latch of two NOR gates, minimum size, cleared by en_b so that bs rests low} 1200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l69 lab=nor1_y}
C {lab_pin.sym} 1180 -400 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1220 -370 0 1 {name=l71 lab=nor1_x}
C {lab_pin.sym} 1220 -400 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -250 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l73 lab=nor1_x}
C {lab_pin.sym} 1180 -250 0 0 {name=l74 lab=latch_qb}
C {lab_pin.sym} 1220 -220 0 1 {name=l75 lab=latch_q}
C {lab_pin.sym} 1220 -250 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l77 lab=latch_q}
C {lab_pin.sym} 1180 -100 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1220 -70 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l81 lab=latch_q}
C {lab_pin.sym} 1180 50 0 0 {name=l82 lab=latch_qb}
C {lab_pin.sym} 1220 80 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1220 50 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1380 -400 0 0 {name=l110 lab=set}
C {lab_pin.sym} 1420 -370 0 1 {name=l111 lab=nor2_x}
C {lab_pin.sym} 1420 -400 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l113 lab=nor2_x}
C {lab_pin.sym} 1380 -250 0 0 {name=l114 lab=latch_q}
C {lab_pin.sym} 1420 -220 0 1 {name=l115 lab=latch_qb}
C {lab_pin.sym} 1420 -250 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l117 lab=latch_qb}
C {lab_pin.sym} 1380 -100 0 0 {name=l118 lab=set}
C {lab_pin.sym} 1420 -70 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l121 lab=latch_qb}
C {lab_pin.sym} 1380 50 0 0 {name=l122 lab=latch_q}
C {lab_pin.sym} 1420 80 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1420 50 0 1 {name=l124 lab=vss}
T {output inverters, 1u pull-up and pull-down for the steering drivers} 1600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -400 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 1580 -400 0 0 {name=l86 lab=latch_qb}
C {lab_pin.sym} 1620 -370 0 1 {name=l87 lab=bs}
C {lab_pin.sym} 1620 -400 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -250 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l89 lab=bs}
C {lab_pin.sym} 1580 -250 0 0 {name=l90 lab=latch_qb}
C {lab_pin.sym} 1620 -220 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -250 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1780 -400 0 0 {name=l94 lab=latch_q}
C {lab_pin.sym} 1820 -370 0 1 {name=l95 lab=bs_b}
C {lab_pin.sym} 1820 -400 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -250 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l97 lab=bs_b}
C {lab_pin.sym} 1780 -250 0 0 {name=l98 lab=latch_q}
C {lab_pin.sym} 1820 -220 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1820 -250 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 1180 200 0 0 {name=l126 lab=en_b}
C {lab_pin.sym} 1220 230 0 1 {name=l127 lab=nor1_y}
C {lab_pin.sym} 1220 200 0 1 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l129 lab=latch_q}
C {lab_pin.sym} 1380 200 0 0 {name=l130 lab=en_b}
C {lab_pin.sym} 1420 230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l132 lab=vss}
T {wire loads} 2000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -400 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 1 {name=l101 lab=on}
C {lab_pin.sym} 2000 -370 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -400 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=l103 lab=op}
C {lab_pin.sym} 2100 -370 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 -400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 1 {name=l105 lab=bs}
C {lab_pin.sym} 2200 -370 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 -400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 1 {name=l107 lab=bs_b}
C {lab_pin.sym} 2300 -370 0 1 {name=l108 lab=vss}
