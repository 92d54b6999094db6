v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Front-end core} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vgn}
C {iopin.sym} -400 -230 0 0 {name=p4 lab=vgp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=vcn}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=vcp}
C {iopin.sym} -400 -140 0 0 {name=p7 lab=d2}
C {iopin.sym} -400 -110 0 0 {name=p8 lab=vbe}
C {opin.sym} -400 -80 0 0 {name=p9 lab=iptat}
C {iopin.sym} -400 -50 0 0 {name=p10 lab=rctat}
T {Q1, 4 units} -40 -70 0 0 0.3 0.3 {}
T {unit npn13G2 repeated, each draws its own saturation-current mismatch} -40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1-1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=q1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q1-2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=q1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=q1}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1-3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=q1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q1-4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=q1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=q1}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {Q8, 32 units} -40 210 0 0 0.3 0.3 {}
T {8 times the emitters of Q1 for dVBE = (kT/q) ln 8} -40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=Q8-1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=q8}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=q8}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 280 0 0 {name=Q8-2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 250 0 1 {name=l21 lab=q8}
C {lab_pin.sym} 240 280 0 0 {name=l22 lab=q8}
C {lab_pin.sym} 280 310 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 280 280 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 280 0 0 {name=Q8-3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 250 0 1 {name=l25 lab=q8}
C {lab_pin.sym} 500 280 0 0 {name=l26 lab=q8}
C {lab_pin.sym} 540 310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 280 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 280 0 0 {name=Q8-4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 250 0 1 {name=l29 lab=q8}
C {lab_pin.sym} 760 280 0 0 {name=l30 lab=q8}
C {lab_pin.sym} 800 310 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 280 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 280 0 0 {name=Q8-5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 250 0 1 {name=l33 lab=q8}
C {lab_pin.sym} 1020 280 0 0 {name=l34 lab=q8}
C {lab_pin.sym} 1060 310 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1060 280 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 280 0 0 {name=Q8-6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 250 0 1 {name=l37 lab=q8}
C {lab_pin.sym} 1280 280 0 0 {name=l38 lab=q8}
C {lab_pin.sym} 1320 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 280 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 280 0 0 {name=Q8-7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 250 0 1 {name=l41 lab=q8}
C {lab_pin.sym} 1540 280 0 0 {name=l42 lab=q8}
C {lab_pin.sym} 1580 310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 280 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 280 0 0 {name=Q8-8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 250 0 1 {name=l45 lab=q8}
C {lab_pin.sym} 1800 280 0 0 {name=l46 lab=q8}
C {lab_pin.sym} 1840 310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1840 280 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=Q8-9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=q8}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=q8}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 440 0 0 {name=Q8-10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 410 0 1 {name=l53 lab=q8}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=q8}
C {lab_pin.sym} 280 470 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 440 0 0 {name=Q8-11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=q8}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=q8}
C {lab_pin.sym} 540 470 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 440 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 440 0 0 {name=Q8-12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 410 0 1 {name=l61 lab=q8}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=q8}
C {lab_pin.sym} 800 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 1 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 440 0 0 {name=Q8-13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 410 0 1 {name=l65 lab=q8}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=q8}
C {lab_pin.sym} 1060 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 440 0 0 {name=Q8-14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 410 0 1 {name=l69 lab=q8}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=q8}
C {lab_pin.sym} 1320 470 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 440 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 440 0 0 {name=Q8-15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 410 0 1 {name=l73 lab=q8}
C {lab_pin.sym} 1540 440 0 0 {name=l74 lab=q8}
C {lab_pin.sym} 1580 470 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 440 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 440 0 0 {name=Q8-16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 410 0 1 {name=l77 lab=q8}
C {lab_pin.sym} 1800 440 0 0 {name=l78 lab=q8}
C {lab_pin.sym} 1840 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1840 440 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q8-17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l81 lab=q8}
C {lab_pin.sym} -20 600 0 0 {name=l82 lab=q8}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=Q8-18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 570 0 1 {name=l85 lab=q8}
C {lab_pin.sym} 240 600 0 0 {name=l86 lab=q8}
C {lab_pin.sym} 280 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=Q8-19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 570 0 1 {name=l89 lab=q8}
C {lab_pin.sym} 500 600 0 0 {name=l90 lab=q8}
C {lab_pin.sym} 540 630 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 600 0 0 {name=Q8-20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 570 0 1 {name=l93 lab=q8}
C {lab_pin.sym} 760 600 0 0 {name=l94 lab=q8}
C {lab_pin.sym} 800 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=Q8-21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 570 0 1 {name=l97 lab=q8}
C {lab_pin.sym} 1020 600 0 0 {name=l98 lab=q8}
C {lab_pin.sym} 1060 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=Q8-22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 570 0 1 {name=l101 lab=q8}
C {lab_pin.sym} 1280 600 0 0 {name=l102 lab=q8}
C {lab_pin.sym} 1320 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 600 0 0 {name=Q8-23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 570 0 1 {name=l105 lab=q8}
C {lab_pin.sym} 1540 600 0 0 {name=l106 lab=q8}
C {lab_pin.sym} 1580 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 600 0 0 {name=Q8-24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 570 0 1 {name=l109 lab=q8}
C {lab_pin.sym} 1800 600 0 0 {name=l110 lab=q8}
C {lab_pin.sym} 1840 630 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1840 600 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 760 0 0 {name=Q8-25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 730 0 1 {name=l113 lab=q8}
C {lab_pin.sym} -20 760 0 0 {name=l114 lab=q8}
C {lab_pin.sym} 20 790 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 760 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 760 0 0 {name=Q8-26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 730 0 1 {name=l117 lab=q8}
C {lab_pin.sym} 240 760 0 0 {name=l118 lab=q8}
C {lab_pin.sym} 280 790 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 280 760 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 760 0 0 {name=Q8-27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 730 0 1 {name=l121 lab=q8}
C {lab_pin.sym} 500 760 0 0 {name=l122 lab=q8}
C {lab_pin.sym} 540 790 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 540 760 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 760 0 0 {name=Q8-28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 730 0 1 {name=l125 lab=q8}
C {lab_pin.sym} 760 760 0 0 {name=l126 lab=q8}
C {lab_pin.sym} 800 790 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 800 760 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 760 0 0 {name=Q8-29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 730 0 1 {name=l129 lab=q8}
C {lab_pin.sym} 1020 760 0 0 {name=l130 lab=q8}
C {lab_pin.sym} 1060 790 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1060 760 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 760 0 0 {name=Q8-30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 730 0 1 {name=l133 lab=q8}
C {lab_pin.sym} 1280 760 0 0 {name=l134 lab=q8}
C {lab_pin.sym} 1320 790 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1320 760 0 1 {name=l136 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 760 0 0 {name=Q8-31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 730 0 1 {name=l137 lab=q8}
C {lab_pin.sym} 1540 760 0 0 {name=l138 lab=q8}
C {lab_pin.sym} 1580 790 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1580 760 0 1 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 760 0 0 {name=Q8-32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 730 0 1 {name=l141 lab=q8}
C {lab_pin.sym} 1800 760 0 0 {name=l142 lab=q8}
C {lab_pin.sym} 1840 790 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1840 760 0 1 {name=l144 lab=vss}
T {Q_C, 8 units} -40 970 0 0 0.3 0.3 {}
T {8 units average the per-device mismatch of vbe} -40 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QC-1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 1 {name=l145 lab=vbe}
C {lab_pin.sym} -20 1040 0 0 {name=l146 lab=vbe}
C {lab_pin.sym} 20 1070 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 1040 0 0 {name=QC-2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1010 0 1 {name=l149 lab=vbe}
C {lab_pin.sym} 240 1040 0 0 {name=l150 lab=vbe}
C {lab_pin.sym} 280 1070 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 1040 0 1 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 1040 0 0 {name=QC-3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1010 0 1 {name=l153 lab=vbe}
C {lab_pin.sym} 500 1040 0 0 {name=l154 lab=vbe}
C {lab_pin.sym} 540 1070 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 540 1040 0 1 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 1040 0 0 {name=QC-4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1010 0 1 {name=l157 lab=vbe}
C {lab_pin.sym} 760 1040 0 0 {name=l158 lab=vbe}
C {lab_pin.sym} 800 1070 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 800 1040 0 1 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 1040 0 0 {name=QC-5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1010 0 1 {name=l161 lab=vbe}
C {lab_pin.sym} 1020 1040 0 0 {name=l162 lab=vbe}
C {lab_pin.sym} 1060 1070 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 1040 0 0 {name=QC-6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1010 0 1 {name=l165 lab=vbe}
C {lab_pin.sym} 1280 1040 0 0 {name=l166 lab=vbe}
C {lab_pin.sym} 1320 1070 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1320 1040 0 1 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 1040 0 0 {name=QC-7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 1010 0 1 {name=l169 lab=vbe}
C {lab_pin.sym} 1540 1040 0 0 {name=l170 lab=vbe}
C {lab_pin.sym} 1580 1070 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1580 1040 0 1 {name=l172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1820 1040 0 0 {name=QC-8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 1010 0 1 {name=l173 lab=vbe}
C {lab_pin.sym} 1800 1040 0 0 {name=l174 lab=vbe}
C {lab_pin.sym} 1840 1070 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1840 1040 0 1 {name=l176 lab=vss}
T {R_PTAT, 8 R_u} -40 1250 0 0 0.3 0.3 {}
T {R_u is w=1u l=52u, about 13.4 kOhm, so 107.5 kOhm sets 0.5 uA at 27 C} -40 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=RP1 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 1 {name=l177 lab=rtop}
C {lab_pin.sym} 0 1350 0 1 {name=l178 lab=rp1}
C {sg13g2_pr/rppd.sym} 260 1320 0 0 {name=RP2 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1290 0 1 {name=l179 lab=rp1}
C {lab_pin.sym} 260 1350 0 1 {name=l180 lab=rp2}
C {sg13g2_pr/rppd.sym} 520 1320 0 0 {name=RP3 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1290 0 1 {name=l181 lab=rp2}
C {lab_pin.sym} 520 1350 0 1 {name=l182 lab=rp3}
C {sg13g2_pr/rppd.sym} 780 1320 0 0 {name=RP4 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1290 0 1 {name=l183 lab=rp3}
C {lab_pin.sym} 780 1350 0 1 {name=l184 lab=rp4}
C {sg13g2_pr/rppd.sym} 1040 1320 0 0 {name=RP5 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1290 0 1 {name=l185 lab=rp4}
C {lab_pin.sym} 1040 1350 0 1 {name=l186 lab=rp5}
C {sg13g2_pr/rppd.sym} 1300 1320 0 0 {name=RP6 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l187 lab=rp5}
C {lab_pin.sym} 1300 1350 0 1 {name=l188 lab=rp6}
C {sg13g2_pr/rppd.sym} 1560 1320 0 0 {name=RP7 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1290 0 1 {name=l189 lab=rp6}
C {lab_pin.sym} 1560 1350 0 1 {name=l190 lab=rp7}
C {sg13g2_pr/rppd.sym} 1820 1320 0 0 {name=RP8 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1290 0 1 {name=l191 lab=rp7}
C {lab_pin.sym} 1820 1350 0 1 {name=l192 lab=q8}
T {R_CTAT, 70 R_u} -40 1530 0 0 0.3 0.3 {}
T {70 R_u against 8 set a = 8.75, the ratio with the smallest trimmed error in the model} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RC1 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l193 lab=rctat}
C {lab_pin.sym} 0 1630 0 1 {name=l194 lab=rc1}
C {sg13g2_pr/rppd.sym} 260 1600 0 0 {name=RC2 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1570 0 1 {name=l195 lab=rc1}
C {lab_pin.sym} 260 1630 0 1 {name=l196 lab=rc2}
C {sg13g2_pr/rppd.sym} 520 1600 0 0 {name=RC3 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1570 0 1 {name=l197 lab=rc2}
C {lab_pin.sym} 520 1630 0 1 {name=l198 lab=rc3}
C {sg13g2_pr/rppd.sym} 780 1600 0 0 {name=RC4 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1570 0 1 {name=l199 lab=rc3}
C {lab_pin.sym} 780 1630 0 1 {name=l200 lab=rc4}
C {sg13g2_pr/rppd.sym} 1040 1600 0 0 {name=RC5 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l201 lab=rc4}
C {lab_pin.sym} 1040 1630 0 1 {name=l202 lab=rc5}
C {sg13g2_pr/rppd.sym} 1300 1600 0 0 {name=RC6 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1570 0 1 {name=l203 lab=rc5}
C {lab_pin.sym} 1300 1630 0 1 {name=l204 lab=rc6}
C {sg13g2_pr/rppd.sym} 1560 1600 0 0 {name=RC7 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1570 0 1 {name=l205 lab=rc6}
C {lab_pin.sym} 1560 1630 0 1 {name=l206 lab=rc7}
C {sg13g2_pr/rppd.sym} 1820 1600 0 0 {name=RC8 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1570 0 1 {name=l207 lab=rc7}
C {lab_pin.sym} 1820 1630 0 1 {name=l208 lab=rc8}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=RC9 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 1 {name=l209 lab=rc8}
C {lab_pin.sym} 0 1790 0 1 {name=l210 lab=rc9}
C {sg13g2_pr/rppd.sym} 260 1760 0 0 {name=RC10 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1730 0 1 {name=l211 lab=rc9}
C {lab_pin.sym} 260 1790 0 1 {name=l212 lab=rc10}
C {sg13g2_pr/rppd.sym} 520 1760 0 0 {name=RC11 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1730 0 1 {name=l213 lab=rc10}
C {lab_pin.sym} 520 1790 0 1 {name=l214 lab=rc11}
C {sg13g2_pr/rppd.sym} 780 1760 0 0 {name=RC12 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1730 0 1 {name=l215 lab=rc11}
C {lab_pin.sym} 780 1790 0 1 {name=l216 lab=rc12}
C {sg13g2_pr/rppd.sym} 1040 1760 0 0 {name=RC13 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1730 0 1 {name=l217 lab=rc12}
C {lab_pin.sym} 1040 1790 0 1 {name=l218 lab=rc13}
C {sg13g2_pr/rppd.sym} 1300 1760 0 0 {name=RC14 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1730 0 1 {name=l219 lab=rc13}
C {lab_pin.sym} 1300 1790 0 1 {name=l220 lab=rc14}
C {sg13g2_pr/rppd.sym} 1560 1760 0 0 {name=RC15 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1730 0 1 {name=l221 lab=rc14}
C {lab_pin.sym} 1560 1790 0 1 {name=l222 lab=rc15}
C {sg13g2_pr/rppd.sym} 1820 1760 0 0 {name=RC16 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1730 0 1 {name=l223 lab=rc15}
C {lab_pin.sym} 1820 1790 0 1 {name=l224 lab=rc16}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RC17 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 1 {name=l225 lab=rc16}
C {lab_pin.sym} 0 1950 0 1 {name=l226 lab=rc17}
C {sg13g2_pr/rppd.sym} 260 1920 0 0 {name=RC18 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1890 0 1 {name=l227 lab=rc17}
C {lab_pin.sym} 260 1950 0 1 {name=l228 lab=rc18}
C {sg13g2_pr/rppd.sym} 520 1920 0 0 {name=RC19 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1890 0 1 {name=l229 lab=rc18}
C {lab_pin.sym} 520 1950 0 1 {name=l230 lab=rc19}
C {sg13g2_pr/rppd.sym} 780 1920 0 0 {name=RC20 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1890 0 1 {name=l231 lab=rc19}
C {lab_pin.sym} 780 1950 0 1 {name=l232 lab=rc20}
C {sg13g2_pr/rppd.sym} 1040 1920 0 0 {name=RC21 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1890 0 1 {name=l233 lab=rc20}
C {lab_pin.sym} 1040 1950 0 1 {name=l234 lab=rc21}
C {sg13g2_pr/rppd.sym} 1300 1920 0 0 {name=RC22 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1890 0 1 {name=l235 lab=rc21}
C {lab_pin.sym} 1300 1950 0 1 {name=l236 lab=rc22}
C {sg13g2_pr/rppd.sym} 1560 1920 0 0 {name=RC23 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1890 0 1 {name=l237 lab=rc22}
C {lab_pin.sym} 1560 1950 0 1 {name=l238 lab=rc23}
C {sg13g2_pr/rppd.sym} 1820 1920 0 0 {name=RC24 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1890 0 1 {name=l239 lab=rc23}
C {lab_pin.sym} 1820 1950 0 1 {name=l240 lab=rc24}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RC25 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l241 lab=rc24}
C {lab_pin.sym} 0 2110 0 1 {name=l242 lab=rc25}
C {sg13g2_pr/rppd.sym} 260 2080 0 0 {name=RC26 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2050 0 1 {name=l243 lab=rc25}
C {lab_pin.sym} 260 2110 0 1 {name=l244 lab=rc26}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=RC27 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2050 0 1 {name=l245 lab=rc26}
C {lab_pin.sym} 520 2110 0 1 {name=l246 lab=rc27}
C {sg13g2_pr/rppd.sym} 780 2080 0 0 {name=RC28 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2050 0 1 {name=l247 lab=rc27}
C {lab_pin.sym} 780 2110 0 1 {name=l248 lab=rc28}
C {sg13g2_pr/rppd.sym} 1040 2080 0 0 {name=RC29 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2050 0 1 {name=l249 lab=rc28}
C {lab_pin.sym} 1040 2110 0 1 {name=l250 lab=rc29}
C {sg13g2_pr/rppd.sym} 1300 2080 0 0 {name=RC30 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2050 0 1 {name=l251 lab=rc29}
C {lab_pin.sym} 1300 2110 0 1 {name=l252 lab=rc30}
C {sg13g2_pr/rppd.sym} 1560 2080 0 0 {name=RC31 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2050 0 1 {name=l253 lab=rc30}
C {lab_pin.sym} 1560 2110 0 1 {name=l254 lab=rc31}
C {sg13g2_pr/rppd.sym} 1820 2080 0 0 {name=RC32 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2050 0 1 {name=l255 lab=rc31}
C {lab_pin.sym} 1820 2110 0 1 {name=l256 lab=rc32}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=RC33 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2210 0 1 {name=l257 lab=rc32}
C {lab_pin.sym} 0 2270 0 1 {name=l258 lab=rc33}
C {sg13g2_pr/rppd.sym} 260 2240 0 0 {name=RC34 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2210 0 1 {name=l259 lab=rc33}
C {lab_pin.sym} 260 2270 0 1 {name=l260 lab=rc34}
C {sg13g2_pr/rppd.sym} 520 2240 0 0 {name=RC35 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2210 0 1 {name=l261 lab=rc34}
C {lab_pin.sym} 520 2270 0 1 {name=l262 lab=rc35}
C {sg13g2_pr/rppd.sym} 780 2240 0 0 {name=RC36 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2210 0 1 {name=l263 lab=rc35}
C {lab_pin.sym} 780 2270 0 1 {name=l264 lab=rc36}
C {sg13g2_pr/rppd.sym} 1040 2240 0 0 {name=RC37 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2210 0 1 {name=l265 lab=rc36}
C {lab_pin.sym} 1040 2270 0 1 {name=l266 lab=rc37}
C {sg13g2_pr/rppd.sym} 1300 2240 0 0 {name=RC38 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2210 0 1 {name=l267 lab=rc37}
C {lab_pin.sym} 1300 2270 0 1 {name=l268 lab=rc38}
C {sg13g2_pr/rppd.sym} 1560 2240 0 0 {name=RC39 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2210 0 1 {name=l269 lab=rc38}
C {lab_pin.sym} 1560 2270 0 1 {name=l270 lab=rc39}
C {sg13g2_pr/rppd.sym} 1820 2240 0 0 {name=RC40 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2210 0 1 {name=l271 lab=rc39}
C {lab_pin.sym} 1820 2270 0 1 {name=l272 lab=rc40}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RC41 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l273 lab=rc40}
C {lab_pin.sym} 0 2430 0 1 {name=l274 lab=rc41}
C {sg13g2_pr/rppd.sym} 260 2400 0 0 {name=RC42 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2370 0 1 {name=l275 lab=rc41}
C {lab_pin.sym} 260 2430 0 1 {name=l276 lab=rc42}
C {sg13g2_pr/rppd.sym} 520 2400 0 0 {name=RC43 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2370 0 1 {name=l277 lab=rc42}
C {lab_pin.sym} 520 2430 0 1 {name=l278 lab=rc43}
C {sg13g2_pr/rppd.sym} 780 2400 0 0 {name=RC44 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2370 0 1 {name=l279 lab=rc43}
C {lab_pin.sym} 780 2430 0 1 {name=l280 lab=rc44}
C {sg13g2_pr/rppd.sym} 1040 2400 0 0 {name=RC45 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2370 0 1 {name=l281 lab=rc44}
C {lab_pin.sym} 1040 2430 0 1 {name=l282 lab=rc45}
C {sg13g2_pr/rppd.sym} 1300 2400 0 0 {name=RC46 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2370 0 1 {name=l283 lab=rc45}
C {lab_pin.sym} 1300 2430 0 1 {name=l284 lab=rc46}
C {sg13g2_pr/rppd.sym} 1560 2400 0 0 {name=RC47 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2370 0 1 {name=l285 lab=rc46}
C {lab_pin.sym} 1560 2430 0 1 {name=l286 lab=rc47}
C {sg13g2_pr/rppd.sym} 1820 2400 0 0 {name=RC48 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2370 0 1 {name=l287 lab=rc47}
C {lab_pin.sym} 1820 2430 0 1 {name=l288 lab=rc48}
C {sg13g2_pr/rppd.sym} 0 2560 0 0 {name=RC49 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2530 0 1 {name=l289 lab=rc48}
C {lab_pin.sym} 0 2590 0 1 {name=l290 lab=rc49}
C {sg13g2_pr/rppd.sym} 260 2560 0 0 {name=RC50 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2530 0 1 {name=l291 lab=rc49}
C {lab_pin.sym} 260 2590 0 1 {name=l292 lab=rc50}
C {sg13g2_pr/rppd.sym} 520 2560 0 0 {name=RC51 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2530 0 1 {name=l293 lab=rc50}
C {lab_pin.sym} 520 2590 0 1 {name=l294 lab=rc51}
C {sg13g2_pr/rppd.sym} 780 2560 0 0 {name=RC52 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2530 0 1 {name=l295 lab=rc51}
C {lab_pin.sym} 780 2590 0 1 {name=l296 lab=rc52}
C {sg13g2_pr/rppd.sym} 1040 2560 0 0 {name=RC53 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2530 0 1 {name=l297 lab=rc52}
C {lab_pin.sym} 1040 2590 0 1 {name=l298 lab=rc53}
C {sg13g2_pr/rppd.sym} 1300 2560 0 0 {name=RC54 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2530 0 1 {name=l299 lab=rc53}
C {lab_pin.sym} 1300 2590 0 1 {name=l300 lab=rc54}
C {sg13g2_pr/rppd.sym} 1560 2560 0 0 {name=RC55 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2530 0 1 {name=l301 lab=rc54}
C {lab_pin.sym} 1560 2590 0 1 {name=l302 lab=rc55}
C {sg13g2_pr/rppd.sym} 1820 2560 0 0 {name=RC56 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2530 0 1 {name=l303 lab=rc55}
C {lab_pin.sym} 1820 2590 0 1 {name=l304 lab=rc56}
C {sg13g2_pr/rppd.sym} 0 2720 0 0 {name=RC57 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2690 0 1 {name=l305 lab=rc56}
C {lab_pin.sym} 0 2750 0 1 {name=l306 lab=rc57}
C {sg13g2_pr/rppd.sym} 260 2720 0 0 {name=RC58 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2690 0 1 {name=l307 lab=rc57}
C {lab_pin.sym} 260 2750 0 1 {name=l308 lab=rc58}
C {sg13g2_pr/rppd.sym} 520 2720 0 0 {name=RC59 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2690 0 1 {name=l309 lab=rc58}
C {lab_pin.sym} 520 2750 0 1 {name=l310 lab=rc59}
C {sg13g2_pr/rppd.sym} 780 2720 0 0 {name=RC60 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2690 0 1 {name=l311 lab=rc59}
C {lab_pin.sym} 780 2750 0 1 {name=l312 lab=rc60}
C {sg13g2_pr/rppd.sym} 1040 2720 0 0 {name=RC61 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2690 0 1 {name=l313 lab=rc60}
C {lab_pin.sym} 1040 2750 0 1 {name=l314 lab=rc61}
C {sg13g2_pr/rppd.sym} 1300 2720 0 0 {name=RC62 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2690 0 1 {name=l315 lab=rc61}
C {lab_pin.sym} 1300 2750 0 1 {name=l316 lab=rc62}
C {sg13g2_pr/rppd.sym} 1560 2720 0 0 {name=RC63 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 2690 0 1 {name=l317 lab=rc62}
C {lab_pin.sym} 1560 2750 0 1 {name=l318 lab=rc63}
C {sg13g2_pr/rppd.sym} 1820 2720 0 0 {name=RC64 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 2690 0 1 {name=l319 lab=rc63}
C {lab_pin.sym} 1820 2750 0 1 {name=l320 lab=rc64}
C {sg13g2_pr/rppd.sym} 0 2880 0 0 {name=RC65 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2850 0 1 {name=l321 lab=rc64}
C {lab_pin.sym} 0 2910 0 1 {name=l322 lab=rc65}
C {sg13g2_pr/rppd.sym} 260 2880 0 0 {name=RC66 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2850 0 1 {name=l323 lab=rc65}
C {lab_pin.sym} 260 2910 0 1 {name=l324 lab=rc66}
C {sg13g2_pr/rppd.sym} 520 2880 0 0 {name=RC67 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2850 0 1 {name=l325 lab=rc66}
C {lab_pin.sym} 520 2910 0 1 {name=l326 lab=rc67}
C {sg13g2_pr/rppd.sym} 780 2880 0 0 {name=RC68 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2850 0 1 {name=l327 lab=rc67}
C {lab_pin.sym} 780 2910 0 1 {name=l328 lab=rc68}
C {sg13g2_pr/rppd.sym} 1040 2880 0 0 {name=RC69 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 2850 0 1 {name=l328b lab=rc68}
C {lab_pin.sym} 1040 2910 0 1 {name=l328c lab=rc69}
C {sg13g2_pr/rppd.sym} 1300 2880 0 0 {name=RC70 w=1u l=52u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2850 0 1 {name=l328d lab=rc69}
C {lab_pin.sym} 1300 2910 0 1 {name=l328e lab=vss}
T {voltage mirror} -40 3090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3160 0 0 {name=N1A l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit of four, 375 um2; the group of 1500 um2 gives sigma(VT) 0.18 mV} -20 3205 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3130 0 1 {name=l329a lab=n1d}
C {lab_pin.sym} -20 3160 0 0 {name=l330a lab=vgn}
C {lab_pin.sym} 20 3190 0 1 {name=l331a lab=q1}
C {lab_pin.sym} 20 3160 0 1 {name=l332a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 3160 0 0 {name=N1B l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 3130 0 1 {name=l329b lab=n1d}
C {lab_pin.sym} 3080 3160 0 0 {name=l330b lab=vgn}
C {lab_pin.sym} 3120 3190 0 1 {name=l331b lab=q1}
C {lab_pin.sym} 3120 3160 0 1 {name=l332b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 3160 0 0 {name=N1C l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 3130 0 1 {name=l329c lab=n1d}
C {lab_pin.sym} 4180 3160 0 0 {name=l330c lab=vgn}
C {lab_pin.sym} 4220 3190 0 1 {name=l331c lab=q1}
C {lab_pin.sym} 4220 3160 0 1 {name=l332c lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 3160 0 0 {name=N1D l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 3130 0 1 {name=l329d lab=n1d}
C {lab_pin.sym} 5280 3160 0 0 {name=l330d lab=vgn}
C {lab_pin.sym} 5320 3190 0 1 {name=l331d lab=q1}
C {lab_pin.sym} 5320 3160 0 1 {name=l332d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3160 0 0 {name=N2A l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit of four, as N1} 240 3205 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 3130 0 1 {name=l333a lab=n2d}
C {lab_pin.sym} 240 3160 0 0 {name=l334a lab=vgn}
C {lab_pin.sym} 280 3190 0 1 {name=l335a lab=rtop}
C {lab_pin.sym} 280 3160 0 1 {name=l336a lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 3160 0 0 {name=N2B l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 3130 0 1 {name=l333b lab=n2d}
C {lab_pin.sym} 3340 3160 0 0 {name=l334b lab=vgn}
C {lab_pin.sym} 3380 3190 0 1 {name=l335b lab=rtop}
C {lab_pin.sym} 3380 3160 0 1 {name=l336b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 3160 0 0 {name=N2C l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 3130 0 1 {name=l333c lab=n2d}
C {lab_pin.sym} 4440 3160 0 0 {name=l334c lab=vgn}
C {lab_pin.sym} 4480 3190 0 1 {name=l335c lab=rtop}
C {lab_pin.sym} 4480 3160 0 1 {name=l336c lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 3160 0 0 {name=N2D l=15u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 3130 0 1 {name=l333d lab=n2d}
C {lab_pin.sym} 5540 3160 0 0 {name=l334d lab=vgn}
C {lab_pin.sym} 5580 3190 0 1 {name=l335d lab=rtop}
C {lab_pin.sym} 5580 3160 0 1 {name=l336d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3160 0 0 {name=NC1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion, low Vgs} 500 3205 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3130 0 1 {name=l337 lab=vgp}
C {lab_pin.sym} 500 3160 0 0 {name=l338 lab=vcn}
C {lab_pin.sym} 540 3190 0 1 {name=l339 lab=n1d}
C {lab_pin.sym} 540 3160 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 3160 0 0 {name=NC2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {equal to NC1} 760 3205 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3130 0 1 {name=l341 lab=d2}
C {lab_pin.sym} 760 3160 0 0 {name=l342 lab=vcn}
C {lab_pin.sym} 800 3190 0 1 {name=l343 lab=n2d}
C {lab_pin.sym} 800 3160 0 1 {name=l344 lab=vss}
T {signal units, one row} -40 3370 0 0 0.3 0.3 {}
T {P1 is diode-connected through its cascode} -40 3390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3440 0 0 {name=P1A l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of two, 18 um2 (PMOS 4.5 mV um, 0.4 % um): the pair gives sigma(VT) 0.75 mV and sigma(beta) 0.07 %, at gm/Id 2.8 /V 0.21 % of current (signoff sim loop at tt, schematic)} -20 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 3410 0 1 {name=l345a lab=vdda}
C {lab_pin.sym} -20 3440 0 0 {name=l346a lab=vgp}
C {lab_pin.sym} 20 3470 0 1 {name=l347a lab=p1d}
C {lab_pin.sym} 20 3440 0 1 {name=l348a lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 3440 0 0 {name=P1B l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 3410 0 1 {name=l345b lab=vdda}
C {lab_pin.sym} 3080 3440 0 0 {name=l346b lab=vgp}
C {lab_pin.sym} 3120 3470 0 1 {name=l347b lab=p1d}
C {lab_pin.sym} 3120 3440 0 1 {name=l348b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3440 0 0 {name=P2A l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of two, as P1} 240 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 3410 0 1 {name=l349a lab=vdda}
C {lab_pin.sym} 240 3440 0 0 {name=l350a lab=vgp}
C {lab_pin.sym} 280 3470 0 1 {name=l351a lab=p2d}
C {lab_pin.sym} 280 3440 0 1 {name=l352a lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 3440 0 0 {name=P2B l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 3410 0 1 {name=l349b lab=vdda}
C {lab_pin.sym} 3340 3440 0 0 {name=l350b lab=vgp}
C {lab_pin.sym} 3380 3470 0 1 {name=l351b lab=p2d}
C {lab_pin.sym} 3380 3440 0 1 {name=l352b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3440 0 0 {name=PDACA l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of two, as P1} 500 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 3410 0 1 {name=l353a lab=vdda}
C {lab_pin.sym} 500 3440 0 0 {name=l354a lab=vgp}
C {lab_pin.sym} 540 3470 0 1 {name=l355a lab=pdd}
C {lab_pin.sym} 540 3440 0 1 {name=l356a lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 3440 0 0 {name=PDACB l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 3410 0 1 {name=l353b lab=vdda}
C {lab_pin.sym} 3600 3440 0 0 {name=l354b lab=vgp}
C {lab_pin.sym} 3640 3470 0 1 {name=l355b lab=pdd}
C {lab_pin.sym} 3640 3440 0 1 {name=l356b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3440 0 0 {name=PCA l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit of two, as P1} 760 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 3410 0 1 {name=l357a lab=vdda}
C {lab_pin.sym} 760 3440 0 0 {name=l358a lab=vgp}
C {lab_pin.sym} 800 3470 0 1 {name=l359a lab=pcd}
C {lab_pin.sym} 800 3440 0 1 {name=l360a lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 3440 0 0 {name=PCB l=22.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3900 3410 0 1 {name=l357b lab=vdda}
C {lab_pin.sym} 3860 3440 0 0 {name=l358b lab=vgp}
C {lab_pin.sym} 3900 3470 0 1 {name=l359b lab=pcd}
C {lab_pin.sym} 3900 3440 0 1 {name=l360b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3440 0 0 {name=PC1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion, little cap on vgp} 1020 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 3410 0 1 {name=l361 lab=p1d}
C {lab_pin.sym} 1020 3440 0 0 {name=l362 lab=vcp}
C {lab_pin.sym} 1060 3470 0 1 {name=l363 lab=vgp}
C {lab_pin.sym} 1060 3440 0 1 {name=l364 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3440 0 0 {name=PC2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to PC1} 1280 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 3410 0 1 {name=l365 lab=p2d}
C {lab_pin.sym} 1280 3440 0 0 {name=l366 lab=vcp}
C {lab_pin.sym} 1320 3470 0 1 {name=l367 lab=d2}
C {lab_pin.sym} 1320 3440 0 1 {name=l368 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3440 0 0 {name=PCDAC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to PC1} 1540 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1580 3410 0 1 {name=l369 lab=pdd}
C {lab_pin.sym} 1540 3440 0 0 {name=l370 lab=vcp}
C {lab_pin.sym} 1580 3470 0 1 {name=l371 lab=iptat}
C {lab_pin.sym} 1580 3440 0 1 {name=l372 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 3440 0 0 {name=PCC l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to PC1} 1800 3485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1840 3410 0 1 {name=l373 lab=pcd}
C {lab_pin.sym} 1800 3440 0 0 {name=l374 lab=vcp}
C {lab_pin.sym} 1840 3470 0 1 {name=l375 lab=vbe}
C {lab_pin.sym} 1840 3440 0 1 {name=l376 lab=vdda}
