.subckt fe_bias vdda vss qb
XQBA qb qb vss vss npn13G2 Nx=1
.ends
