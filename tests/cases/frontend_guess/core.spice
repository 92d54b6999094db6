.subckt fe_core vdda vss q
XQ1-1 q q vss vss npn13G2 Nx=1
XQ8-1 q8 q8 vss vss npn13G2 Nx=1
XN1A n1d vgn q1 vss sg13_hv_nmos w=25u l=15u ng=1 m=1
.ends
