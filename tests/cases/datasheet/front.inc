* Front end around the core
.subckt front vdda vss iptat ictat
xcore vdda vss vgn vgp vcn vcp d2 vbe iptat rctat fe_core
xbias vdda vss vgn vbp vcn vcp vref vref_filtered vcm vcm_sc fe_bias
.ends front
