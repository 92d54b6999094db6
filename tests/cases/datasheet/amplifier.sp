Integrator amplifier alone

vvdda vdda 0 {vdd}
* xcore vdda 0 vgn vgp vcn vcp d2 vbe iptat rctat fe_core
xota1 vdda 0 vbp vcm sum v1 ota_miller
xc1 sum v1 cap_cmim w=56.6u l=56.6u m=1

.control
echo "xcore vdda 0 fe_core"
.endc
.end
