* Small front-end netlist for the model's parser tests
.subckt fe_core vdda vss vgn vgp vcn vcp d2 vbe iptat rctat
XQ1-1 q1 q1 vss vss npn13G2 Nx=1
XQ1-2 q1 q1 vss vss npn13G2 Nx=1
XQ8-1 q8 q8 vss vss npn13G2 Nx=1
XRP1 rtop rp1 vss rppd w=1u l=52u m=1 b=0
XRP2 rp1 q8 vss rppd w=1u l=52u m=1 b=0
XRC1 rctat rc1 vss rppd w=1u l=52u m=1 b=0
XRC2 rc1 rc2 vss rppd w=1u l=52u m=1 b=0
XRC3 rc2 vss vss rppd w=1u l=52u m=1 b=0
XN1A n1d vgn q1 vss sg13_hv_nmos w=25u l=15u ng=1 m=1
XN1B n1d vgn q1 vss sg13_hv_nmos w=25u l=15u ng=1 m=1
XN2A n2d vgn rtop vss sg13_hv_nmos w=25u l=15u ng=1 m=1
XP1A p1d vgp vdda vdda sg13_hv_pmos w=1.25u
+ l=14u ng=1 m=1
Cw1 rp1 vss 1f
XCW2 rc1 vss cparasitic C=10f
.ends
.subckt sc_int2 vdda vss ph1 ph1_b ph2 ph2_b en_b v1 vcm int2_n v2
XC1 pb pa cap_cmim w=12.9u l=12.9u m=1
XC2 int2_n v2 cap_cmim w=18.25u l=18.25u m=1
.ends
.subckt comparator vdda vss en_b latch v2 v1 vcm bs bs_b
XM1A p v2 tail vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XM1B p v1 tail vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
.ends
