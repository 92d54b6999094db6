v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -650 0 0 {name=p6 lab=out}
T {Keep Cc at the smallest value that holds 60 deg in both bit states of the first integrator,
because the summing-node error during each ramp grows with it.} 0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=8u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {three bias units, 0.375 uA tail} 40 -360 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=out}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vss}
T {weak inversion, gm from what I_CTAT leaves of M7} 1540 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M7 l=8u w=2u ng=1 m=11 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l25 lab=out}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 -180 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vdda}
T {eleven units, 1.16 uA at -20 C, so M6 keeps about a quarter while bit 1 draws I_CTAT} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l29 lab=z}
C {lab_pin.sym} 300 -120 0 0 {name=l30 lab=out}
T {Cc 0.2 pF} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=R1 w=0.5u l=585u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -180 0 0 {name=l31 lab=z}
C {lab_pin.sym} 600 -120 0 0 {name=l32 lab=x}
T {300 kOhm, zero near the second pole} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 -150 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l33 lab=x}
C {lab_pin.sym} 900 -120 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -150 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l35 lab=out}
C {lab_pin.sym} 1200 -120 0 0 {name=l36 lab=vss}
