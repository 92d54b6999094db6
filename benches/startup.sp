Front-end start-up from power-down

.include $ROOT/spice/frontend.spice

.include $ROOT/benches/frontend_loads.inc

* Supply
vvdda vdda 0 {vdd}

* Cold front end, enabled at 1 us with a 5 ns edge through the shifter's output resistance
venable_cold enable_cold_source 0 pwl(0 0 1u 0 1.005u {vdd})
venable_b_cold enable_b_cold_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
renable_cold enable_cold_source en_cold 1k
renable_b_cold enable_b_cold_source en_b_cold 1k

* Repeated request: running from 1 us, off at 56 us, enabled again at 57 us
* The power-down clamp discharges d2 long before the second enable, so a d2 preset cannot
* test the high start. This front end instead wakes with vcm, V_REF's filter input, the
* thermal nodes and every unclamped node where the last report left them.
venable_again enable_again_source 0 pwl(0 0 1u 0 1.005u {vdd} 56u {vdd} 56.005u 0 57u 0 57.005u {vdd})
venable_b_again enable_b_again_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 56u 0 56.005u {vdd} 57u {vdd} 57.005u 0)
renable_again enable_again_source en_again 1k
renable_b_again enable_b_again_source en_b_again 1k

xcold vdda en_cold en_b_cold vbp_cold vcm_cold vbe_cold iptat_cold ictat_cold frontend_loaded
xagain vdda en_again en_b_again vbp_again vcm_again vbe_again iptat_again ictat_again frontend_loaded
.ic v(xcold.xfe.d2)=0

* Start every npn13G2 thermal node at zero rise
* Without it the power-down operating point failed at slow_cold and at tt with vdda at 3.63 V,
* because the self-heating model stalls at zero current.
.include $ROOT/build/guess/startup.inc
.nodeset v(xcold.xsum_top.t)=0 v(xcold.xsum_bottom.t)=0 v(xcold.xdump_top.t)=0 v(xcold.xdump_bottom.t)=0
+ v(xagain.xsum_top.t)=0 v(xagain.xsum_bottom.t)=0 v(xagain.xdump_top.t)=0 v(xagain.xdump_bottom.t)=0

.control
set num_threads=1
save v(xcold.xfe.xcore.rtop) v(xcold.xfe.xcore.q8) v(xagain.xfe.xcore.rtop) v(xagain.xfe.xcore.q8)
+ v.xcold.vsum#branch v.xcold.vctat#branch v.xagain.vctat#branch v(vbe_cold) v(vcm_cold) v(vbp_cold) v(xagain.xfe.d2)
* Give every node 1 TOhm to ground
* In power-down the signal units' drains and the cascode biases float between devices that are
* off. Without this path Newton and every fallback failed at slow_cold with one R_z and at tt
* with 3.63 V with another. It moves the running currents by a few pA.
option rshunt=1e12
tran 10n 157u

* Voltage across R_PTAT and its final value
let ptat_cold = v(xcold.xfe.xcore.rtop) - v(xcold.xfe.xcore.q8)
let ptat_again = v(xagain.xfe.xcore.rtop) - v(xagain.xfe.xcore.q8)
meas tran final_cold find ptat_cold at=157u
meas tran final_again find ptat_again at=157u

* Refuse a second start that begins settled, which would test nothing
meas tran ptat_off find ptat_again at=56.9u
meas tran d2_off find v(xagain.xfe.d2) at=56.9u
echo "second start from $&ptat_off V across R_PTAT and d2 at $&d2_off V"
if ptat_off > 0.5 * final_again
  echo "Error: the front end still ran at the second enable edge"
end

* Time of the last exit from the 0.1 % band, from each enable edge
let error_cold = abs(ptat_cold / final_cold - 1)
let error_again = abs(ptat_again / final_again - 1)
meas tran last_cold when error_cold=1e-3 cross=last
meas tran last_again when error_again=1e-3 cross=last
let settle_cold = (last_cold - 1u) / 1u
let settle_again = (last_again - 57u) / 1u
echo "settle_us = $&settle_cold"
echo "settle_us = $&settle_again"

* Final I_PTAT into the iptat load and the bias levels
meas tran iptat_final find v.xcold.vsum#branch at=157u
meas tran vbe_final find v(vbe_cold) at=157u
meas tran vcm_final find v(vcm_cold) at=157u
meas tran vbp_final find v(vbp_cold) at=157u
let iptat_micro = iptat_final / 1u
echo "iptat_ua = $&iptat_micro"
echo "vbe_v = $&vbe_final"
echo "vcm_v = $&vcm_final"
echo "vbp_v = $&vbp_final"

* I_CTAT from the CTAT source, its final value and its last exit from the 0.1 % band
meas tran ictat_cold find v.xcold.vctat#branch at=157u
meas tran ictat_again find v.xagain.vctat#branch at=157u
let ictat_error_cold = abs(v.xcold.vctat#branch / ictat_cold - 1)
let ictat_error_again = abs(v.xagain.vctat#branch / ictat_again - 1)
meas tran ictat_last_cold when ictat_error_cold=1e-3 cross=last
meas tran ictat_last_again when ictat_error_again=1e-3 cross=last
let ctat_settle_cold = (ictat_last_cold - 1u) / 1u
let ctat_settle_again = (ictat_last_again - 57u) / 1u
let ictat_micro = ictat_cold / 1u
echo "ictat_ua = $&ictat_micro"
echo "ctat_settle_us = $&ctat_settle_cold"
echo "ctat_settle_us = $&ctat_settle_again"
rusage totiter accept time
.endc
.end
