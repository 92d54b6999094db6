Front-end start-up from power-down

.include $ROOT/spice/frontend.spice

.include $ROOT/benches/frontend_loads.inc

* Supply
vvdda vdda 0 {vdd}

* Enable at 1 us with a 5 ns edge, through the level shifter output resistance
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdd})
venable_b enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
renable enable_source en 1k
renable_b enable_b_source en_b 1k

* Two front ends, one with d2 preset low and one with d2 preset near vdda
xlow vdda en en_b vbp_low vcm_low vbe_low iptat_low ictat_low frontend_loaded
xhigh vdda en en_b vbp_high vcm_high vbe_high iptat_high ictat_high frontend_loaded
.ic v(xlow.xfe.d2)=0 v(xhigh.xfe.d2)={vdd}

.control
set num_threads=1
save v(xlow.xfe.xcore.rtop) v(xlow.xfe.xcore.q8) v(xhigh.xfe.xcore.rtop) v(xhigh.xfe.xcore.q8)
+ v.xlow.vsum#branch v.xlow.vctat#branch v.xhigh.vctat#branch v(vbe_low) v(vcm_low) v(vbp_low)
tran 10n 151u

* Voltage across R_PTAT and its final value
let ptat_low = v(xlow.xfe.xcore.rtop) - v(xlow.xfe.xcore.q8)
let ptat_high = v(xhigh.xfe.xcore.rtop) - v(xhigh.xfe.xcore.q8)
meas tran final_low find ptat_low at=151u
meas tran final_high find ptat_high at=151u

* Time of the last exit from the 0.1 % band
let error_low = abs(ptat_low / final_low - 1)
let error_high = abs(ptat_high / final_high - 1)
meas tran last_low when error_low=1e-3 cross=last
meas tran last_high when error_high=1e-3 cross=last
let settle_low = (last_low - 1u) / 1u
let settle_high = (last_high - 1u) / 1u
echo "settle_us = $&settle_low"
echo "settle_us = $&settle_high"

* Final I_PTAT into the iptat load and the bias levels
meas tran iptat_final find v.xlow.vsum#branch at=151u
meas tran vbe_final find v(vbe_low) at=151u
meas tran vcm_final find v(vcm_low) at=151u
meas tran vbp_final find v(vbp_low) at=151u
let iptat_micro = iptat_final / 1u
echo "iptat_ua = $&iptat_micro"
echo "vbe_v = $&vbe_final"
echo "vcm_v = $&vcm_final"
echo "vbp_v = $&vbp_final"

* I_CTAT from the CTAT source, its final value and its last exit from the 0.1 % band
meas tran ictat_low find v.xlow.vctat#branch at=151u
meas tran ictat_high find v.xhigh.vctat#branch at=151u
let ictat_error_low = abs(v.xlow.vctat#branch / ictat_low - 1)
let ictat_error_high = abs(v.xhigh.vctat#branch / ictat_high - 1)
meas tran ictat_last_low when ictat_error_low=1e-3 cross=last
meas tran ictat_last_high when ictat_error_high=1e-3 cross=last
let ctat_settle_low = (ictat_last_low - 1u) / 1u
let ctat_settle_high = (ictat_last_high - 1u) / 1u
let ictat_micro = ictat_low / 1u
echo "ictat_ua = $&ictat_micro"
echo "ctat_settle_us = $&ctat_settle_low"
echo "ctat_settle_us = $&ctat_settle_high"
rusage totiter accept time
.endc
.end
