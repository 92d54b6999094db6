v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTAT source} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=en_b}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=vbe}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=sense}
C {iopin.sym} -400 -620 0 0 {name=p7 lab=rctat}
C {iopin.sym} -400 -590 0 0 {name=p8 lab=ictat}
T {The follower's gate sits near vbe + VGS, about 1.5 V at slow_cold, which only a second gain stage reaches.} 0 -770 0 0 0.2 0.2 {}
T {sense is the amplifier's input on the top of R_CTAT and rctat the follower's source, joined at the resistor.} 0 -710 0 0 0.2 0.2 {}
T {Offset moves the reading by about 0.3 C per mV, so the input pair and its load are sized for 0.8 mV sigma.} 0 -740 0 0 0.2 0.2 {}
T {input stage} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {one bias unit, 0.125 uA tail} 40 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 l=14u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vbe}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=x}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=tail}
T {140 um2, 0.38 mV sigma} 340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 l=14u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=dn}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=tail}
T {140 um2, 0.38 mV sigma} 640 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M4 l=66u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vss}
T {330 um2, 0.39 mV sigma} 940 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M5 l=66u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vss}
T {330 um2, 0.39 mV sigma} 1240 -360 0 0 0.15 0.15 {}
T {gain stage} 0 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M6 l=13u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=y}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=x}
C {lab_pin.sym} 20 -120 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=vss}
T {current density of M5, so x rests near dn} 40 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=M7 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 280 -150 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 320 -120 0 1 {name=l27 lab=y}
C {lab_pin.sym} 320 -150 0 1 {name=l28 lab=vdda}
T {one bias unit} 340 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l29 lab=z}
C {lab_pin.sym} 600 -120 0 0 {name=l30 lab=y}
T {Cc 0.6 pF, crossover near 130 kHz} 640 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 -150 0 0 {name=R1 w=0.5u l=1920u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -180 0 0 {name=l31 lab=z}
C {lab_pin.sym} 900 -120 0 0 {name=l32 lab=x}
T {1 MOhm, about 4/gm2, zero near 0.36 MHz for 60 deg} 940 -110 0 0 0.15 0.15 {}
T {follower and disable clamp} 0 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MF l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=ictat}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=rctat}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {weak inversion for gm at I_CTAT} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=y}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=en_b}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=vss}
T {holds the follower off while disabled} 340 140 0 0 0.15 0.15 {}
T {wire loads} 0 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 380 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 350 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 320 0 0 {name=l43 lab=y}
C {lab_pin.sym} 200 380 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 350 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 320 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 400 380 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 350 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 600 380 0 0 {name=l48 lab=vss}
