v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor second integrator} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=ph1_b}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=ph2}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=ph2_b}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=en_b}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=v1}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=vcm_sc}
C {iopin.sym} -400 -530 0 0 {name=p10 lab=int2_n}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=v2}
T {Cs is 0.25 pF and C_I2 0.5 pF, so the charge that OTA2 moves in ph2 stays within its
1.3 uA source current at -20 C. Every ph2 switch is NMOS, so ph2_b is not used.} 0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=pa}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=v1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {transmission gate, v1 reaches 2.2 V} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l5 lab=pa}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=ph1_b}
C {lab_pin.sym} 320 -430 0 1 {name=l7 lab=v1}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdda}
T {transmission gate, v1 reaches 2.2 V} 340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ph1}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=vcm_sc}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vss}
T {NMOS, node stays near vcm_sc} 640 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=pa}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=ph2}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=vcm_sc}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vss}
T {NMOS, node stays near vcm_sc} 940 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=ph2}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=int2_n}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vss}
T {NMOS, node stays near vcm} 1240 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=int2_n}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=v2}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vss}
T {reset, NMOS at vcm} 1540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 0 -120 0 0 {name=l26 lab=pa}
T {Cs 0.25 pF, limits OTA2 slewing} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C2 model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l27 lab=int2_n}
C {lab_pin.sym} 300 -120 0 0 {name=l28 lab=v2}
T {C_I2 0.5 pF for g2 = 0.5} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 -150 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=pa}
C {lab_pin.sym} 600 -120 0 0 {name=l30 lab=vss}
T {bottom plate and wire} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 900 -120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -150 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l33 lab=int2_n}
C {lab_pin.sym} 1200 -120 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -150 0 0 {name=C6 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l35 lab=v2}
C {lab_pin.sym} 1500 -120 0 0 {name=l36 lab=vss}
