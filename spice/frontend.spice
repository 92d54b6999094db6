* Husotherm front end

.subckt frontend vdda vss en en_b vbp vcm vcm_sc vbe iptat ictat
xcore vdda vss vgn vgp vcn vcp d2 vbe iptat rctat fe_core
xbias vdda vss vgn vbp vcn vcp vref vref_filtered vcm vcm_sc fe_bias
xota vdda vss en_b vbp vref_filtered d2 vgn fe_ota
xstart vdda vss en en_b vbp vgp vgn d2 vref vref_filtered vcp fe_startup
xctat vdda vss en_b vbp vbe rctat rctat ictat ctat_source
.ends frontend
