Mirror loop with the core at the top

vvdda vdda 0 {vdd}
xcore vdda 0 vgn vgp vcn vcp
+ d2 vbe iptat rctat fe_core
.end
