Husotherm early result, 256 conversion bits

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the early result lands at edge 306
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Hold the time step to 10 ns, because npn13G2 stops the run with 'timestep too small'
* just after a comparator decision when ngspice takes longer steps. Looser tolerances moved
* the decoded code by more than 3 codes (doc/failures.md).
.control
set num_threads=1
save v(bit) v(enable) v(ready) v(vdda) v(xsensor.vcm) v(xsensor.vcm_sc) v(xsensor.xmod.v1)
+ v(xsensor.xmod.v2) @n.xsensor.xmod.xota1.xm6.nsg13_hv_nmos[vdss]
+ @n.xsensor.xmod.xota1.xm7.nsg13_hv_pmos[vdss] @n.xsensor.xmod.xota2.xm6.nsg13_hv_nmos[vdss]
+ @n.xsensor.xmod.xota2.xm7.nsg13_hv_pmos[vdss]
tran 10n 310u
rusage totiter accept time

* Name the references and integrator outputs
* An output stage leaves saturation where its output comes within its own VDSsat of a rail:
* M6's at the low side, M7's at the high side, each at its bias of the moment.
let vcm = v(xsensor.vcm)
let vcm_sc = v(xsensor.vcm_sc)
let first = v(xsensor.xmod.v1)
let second = v(xsensor.xmod.v2)
let first_low = abs(@n.xsensor.xmod.xota1.xm6.nsg13_hv_nmos[vdss])
let first_high = v(vdda) - abs(@n.xsensor.xmod.xota1.xm7.nsg13_hv_pmos[vdss])
let second_low = abs(@n.xsensor.xmod.xota2.xm6.nsg13_hv_nmos[vdss])
let second_high = v(vdda) - abs(@n.xsensor.xmod.xota2.xm7.nsg13_hv_pmos[vdss])

* Measure the conversion's swings, edges 50 to 306
* Points outside the window are pushed 1 kV away, so that vecmin and vecmax skip them. A record
* that stops short of edge 306 prints no figure, since an empty window would read 1 kV.
let record_end = time[length(time) - 1]
if record_end < 308.5u
  echo "Error: the record ends at $&record_end s, before edge 306"
else
  let window = (time ge 52.5u) and (time le 308.5u)
  let outside = (1 - window) * 1e3
  meas tran vcm_start find vcm at=52.5u
  meas tran vcm_sc_start_v find vcm_sc at=52.5u
  let vcm_dip_mv = (vcm_start - vecmin(vcm + outside)) * 1e3
  let vcm_sc_min_v = vecmin(vcm_sc + outside)
  let vcm_sc_max_v = vecmax(vcm_sc - outside)
  let v1_min_v = vecmin(first + outside)
  let v1_max_v = vecmax(first - outside)
  let v2_min_v = vecmin(second + outside)
  let v2_max_v = vecmax(second - outside)

  * Take each integrator's headroom at its closer rail
  let v1_low_side = vecmin(first - first_low + outside)
  let v1_high_side = vecmin(first_high - first + outside)
  let v1_headroom_v = v1_low_side
  if v1_high_side < v1_low_side
    let v1_headroom_v = v1_high_side
  end
  let v2_low_side = vecmin(second - second_low + outside)
  let v2_high_side = vecmin(second_high - second + outside)
  let v2_headroom_v = v2_low_side
  if v2_high_side < v2_low_side
    let v2_headroom_v = v2_high_side
  end

  echo "vcm_dip_mv = $&vcm_dip_mv"
  echo "vcm_sc_start_v = $&vcm_sc_start_v"
  echo "vcm_sc_min_v = $&vcm_sc_min_v"
  echo "vcm_sc_max_v = $&vcm_sc_max_v"
  echo "v1_min_v = $&v1_min_v"
  echo "v1_max_v = $&v1_max_v"
  echo "v2_min_v = $&v2_min_v"
  echo "v2_max_v = $&v2_max_v"
  echo "v1_headroom_v = $&v1_headroom_v"
  echo "v2_headroom_v = $&v2_headroom_v"
end
.endc
.end
