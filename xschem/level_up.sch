v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -400 -360 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -320 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -280 0 0 {name=p_in lab=in}
C {opin.sym} -400 -240 0 0 {name=p_out lab=out}
C {opin.sym} -400 -200 0 0 {name=p_out_b lab=out_b}
T {Level shifter, vddd to vdda, no static current} -400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vddd}
T {input inverter, drives one pull-down gate} 140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 -150 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the PMOS width for a mid-rail trip} 140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -300 0 0 {name=l10 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 520 -270 0 1 {name=l11 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 520 -300 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {narrow and long, so M5 wins at vddd 1.08 V and vdda 3.63 V} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M4
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -300 0 0 {name=l14 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 920 -270 0 1 {name=l15 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 920 -300 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {matches M3} 1040 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=M5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 1 {name=l17 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 480 -150 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -120 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wide, pulls node_a down from a 1.08 V gate against M3} 640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=M6
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 1 {name=l21 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 880 -150 0 0 {name=l22 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 920 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -150 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M5} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -330 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1380 -300 0 0 {name=l26 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1420 -270 0 1 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 -300 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {small, because node_a rises slowly and a wide inverter would conduct through the edge} 1540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=M8
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -180 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -150 0 0 {name=l30 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1420 -120 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives the clock generator, and en_b, where a slow edge does no harm} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=M9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1780 -300 0 0 {name=l34 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1820 -270 0 1 {name=l35 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1820 -300 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {matches M7, equal loads on both latch nodes} 1940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=M10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -180 0 1 {name=l37 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1780 -150 0 0 {name=l38 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 1820 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -150 0 1 {name=l40 sig_type=std_logic lab=vss}
T {matches M8} 1940 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 50 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 20 0 0 {name=l41 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 500 80 0 0 {name=l42 sig_type=std_logic lab=vss}
T {latch node wiring} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 50 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 20 0 0 {name=l43 sig_type=std_logic lab=node_b}
C {lab_pin.sym} 900 80 0 0 {name=l44 sig_type=std_logic lab=vss}
T {latch node wiring} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 50 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 20 0 0 {name=l45 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 80 0 0 {name=l46 sig_type=std_logic lab=vss}
T {route from the logic} 40 40 0 0 0.2 0.2 {}
