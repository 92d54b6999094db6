Front-end recovery from a kick after start-up

.include $ROOT/spice/frontend.spice

.include $ROOT/benches/frontend_loads.inc

* Supply and enable at 1 us
vvdda vdda 0 {vdd}
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdd})
venable_b enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
renable enable_source en 1k
renable_b enable_b_source en_b 1k

* Two settled front ends
xvgn vdda en en_b vbp_vgn vcm_vgn vbe_vgn iptat_vgn ictat_vgn frontend_loaded
xvbp vdda en en_b vbp_vbp vcm_vbp vbe_vbp iptat_vbp ictat_vbp frontend_loaded

* Kick from 70 to 71 us, long after the one-shot start-up has switched off, then 150 us to recover
* Each kick starves the loop, the direction in which the V_REF path could hold it:
* an NMOS pulls vgn towards vss, a PMOS pulls vbp towards vdda.
vkick kick_source 0 pwl(0 0 70u 0 70.01u {vdd} 71u {vdd} 71.01u 0)
vkick_b kick_b_source 0 pwl(0 {vdd} 70u {vdd} 70.01u 0 71u 0 71.01u {vdd})
rkick kick_source kick 1k
rkick_b kick_b_source kick_b 1k
xpull_vgn vgn_pull kick 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
rpull_vgn vgn_pull xvgn.xfe.vgn 10k
xpull_vbp vbp_pull kick_b vdda vdda sg13_hv_pmos w=1u l=1u ng=1 m=1
rpull_vbp vbp_pull vbp_vbp 10k

* Start every npn13G2 thermal node at zero rise, because the power-down operating point can
* fail at -20 C without it
.include $ROOT/build/guess/recovery.inc
.nodeset v(xvgn.xsum_top.t)=0 v(xvgn.xsum_bottom.t)=0 v(xvgn.xdump_top.t)=0 v(xvgn.xdump_bottom.t)=0
+ v(xvbp.xsum_top.t)=0 v(xvbp.xsum_bottom.t)=0 v(xvbp.xdump_top.t)=0 v(xvbp.xdump_bottom.t)=0

.control
set num_threads=1
save v(xvgn.xfe.xcore.rtop) v(xvgn.xfe.xcore.q8) v(xvbp.xfe.xcore.rtop) v(xvbp.xfe.xcore.q8)
tran 10n 221u

* Voltage across R_PTAT before the kick and at the end
let ptat_vgn = v(xvgn.xfe.xcore.rtop) - v(xvgn.xfe.xcore.q8)
let ptat_vbp = v(xvbp.xfe.xcore.rtop) - v(xvbp.xfe.xcore.q8)
meas tran before_vgn find ptat_vgn at=69.9u
meas tran before_vbp find ptat_vbp at=69.9u
meas tran end_vgn find ptat_vgn at=221u
meas tran end_vbp find ptat_vbp at=221u
meas tran low_vgn min ptat_vgn from=70u to=72u
meas tran low_vbp min ptat_vbp from=70u to=72u
echo "kick on vgn: $&before_vgn V before, $&low_vgn V lowest, $&end_vgn V at the end"
echo "kick on vbp: $&before_vbp V before, $&low_vbp V lowest, $&end_vbp V at the end"

* Refuse a kick that did not move the loop out of its band
if abs(low_vgn / before_vgn - 1) < 1e-2
  echo "Error: the vgn kick moved the PTAT voltage by less than 1 %"
end
if abs(low_vbp / before_vbp - 1) < 1e-2
  echo "Error: the vbp kick moved the PTAT voltage by less than 1 %"
end

* Refuse a loop that ends outside the band, whose last crossing would read as a recovery
if abs(end_vgn / before_vgn - 1) > 1e-3
  echo "Error: the PTAT voltage after the vgn kick ends outside the 0.1 % band"
end
if abs(end_vbp / before_vbp - 1) > 1e-3
  echo "Error: the PTAT voltage after the vbp kick ends outside the 0.1 % band"
end

* Last exit from the 0.1 % band around the settled value, from the end of the kick
let error_vgn = abs(ptat_vgn / before_vgn - 1)
let error_vbp = abs(ptat_vbp / before_vbp - 1)
meas tran last_vgn when error_vgn=1e-3 cross=last
meas tran last_vbp when error_vbp=1e-3 cross=last
let recover_vgn = (last_vgn - 71u) / 1u
let recover_vbp = (last_vbp - 71u) / 1u
echo "recover_us = $&recover_vgn"
echo "recover_us = $&recover_vbp"

* Settled value against the one before the kick
let drift_vgn = 100 * (end_vgn / before_vgn - 1)
let drift_vbp = 100 * (end_vbp / before_vbp - 1)
echo "drift_pct = $&drift_vgn"
echo "drift_pct = $&drift_vbp"
rusage totiter accept time
.endc
.end
