Front-end currents for the conversion fit

.include $ROOT/spice/frontend.spice
.include $ROOT/benches/frontend_loads.inc

vvdda vdda 0 {vdd}
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdd})
venable_b enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
renable enable_source en 1k
renable_b enable_b_source en_b 1k
xfront vdda en en_b vbp vcm vbe iptat ictat frontend_loaded

.control
set num_threads=1
save v(vbe) v.xfront.vsum#branch v.xfront.vctat#branch
tran 10n 80u

* Settled currents of both outputs
meas tran iptat_final avg v.xfront.vsum#branch from=75u to=80u
meas tran ictat_final avg v.xfront.vctat#branch from=75u to=80u
meas tran vbe_final avg v(vbe) from=75u to=80u
let iptat_na = iptat_final / 1n
let ictat_na = ictat_final / 1n
let mu_front = iptat_final / (iptat_final + ictat_final)
echo "iptat_na = $&iptat_na"
echo "ictat_na = $&ictat_na"
echo "vbe_v = $&vbe_final"
echo "mu_front = $&mu_front"
.endc
.end
