v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current steering and integrator reset} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=bs}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=bs_b}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=en_b}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=iptat}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=ictat}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=sum}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=dump}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=v1}
T {Each driver turns its switches on through a strong pull-up and off through a weak pull-down.
The latch changes bs and bs_b one after the other, and the first edge always turns a pair on, so
each current always has a path (make before break).} 0 -700 0 0 0.2 0.2 {}
T {bit-1 driver} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=bs_b}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=on1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=on1}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=bs_b}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {bit-0 driver} 200 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=bs}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=on0}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l13 lab=on0}
C {lab_pin.sym} 180 -250 0 0 {name=l14 lab=bs}
C {lab_pin.sym} 220 -220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -250 0 1 {name=l16 lab=vss}
T {steering switches: both drains are cascoded, so 1u passes 0.7 uA with a small drop and halves the gate charge} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=iptat}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=on0}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=sum}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l21 lab=iptat}
C {lab_pin.sym} 180 -100 0 0 {name=l22 lab=on1}
C {lab_pin.sym} 220 -70 0 1 {name=l23 lab=dump}
C {lab_pin.sym} 220 -100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=ictat}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=on1}
C {lab_pin.sym} 420 -70 0 1 {name=l27 lab=sum}
C {lab_pin.sym} 420 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l29 lab=ictat}
C {lab_pin.sym} 580 -100 0 0 {name=l30 lab=on0}
C {lab_pin.sym} 620 -70 0 1 {name=l31 lab=dump}
C {lab_pin.sym} 620 -100 0 1 {name=l32 lab=vss}
T {C1 reset while disabled} 800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l33 lab=sum}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 820 -70 0 1 {name=l35 lab=v1}
C {lab_pin.sym} 820 -100 0 1 {name=l36 lab=vss}
T {wire loads} 1000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=l37 lab=sum}
C {lab_pin.sym} 1000 -370 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l39 lab=dump}
C {lab_pin.sym} 1100 -370 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l41 lab=iptat}
C {lab_pin.sym} 1200 -370 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l43 lab=ictat}
C {lab_pin.sym} 1300 -370 0 1 {name=l44 lab=vss}
