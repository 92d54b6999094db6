v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dump-node follower} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -650 0 0 {name=p6 lab=out}
T {The sink tracks I_PTAT, so the follower keeps conducting while the dump node takes I_PTAT.} 0 -800 0 0 0.2 0.2 {}
T {Cc returns from the output, not from y, so y slews on its own small capacitance after each load step.} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=8u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {two bias units, 0.25 uA tail} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l5 lab=x}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=tail}
T {weak inversion, 1.1 mV sigma} 340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 -430 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=tail}
T {weak inversion, 1.1 mV sigma} 640 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vss}
T {mirror pole above 10 MHz} 940 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vss}
T {mirror pole above 10 MHz} 1240 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=y}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vss}
T {gain stage, weak inversion} 1540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l25 lab=y}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 -180 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vdda}
T {one unit load} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=y}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=out}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=vss}
T {passes the sourced load current} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M9 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 1 {name=l33 lab=sb}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 620 -180 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 620 -150 0 1 {name=l36 lab=vdda}
T {one unit reference} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=M10 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 880 -150 0 0 {name=l38 lab=sb}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l40 lab=vss}
T {sink reference} 940 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=M11 l=8u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1220 -120 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -150 0 1 {name=l44 lab=vss}
T {eight units, 1.0 uA, above I_PTAT at fast_hot} 1240 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1500 -120 0 0 {name=l46 lab=out}
T {Cc 0.25 pF from the output} 1540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l47 lab=x}
C {lab_pin.sym} 0 130 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 70 0 0 {name=l49 lab=y}
C {lab_pin.sym} 300 130 0 0 {name=l50 lab=vss}
