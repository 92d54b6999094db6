Second integrator amplifier loop in charge transfer and supply current

* Supply and bias stand-in
* Scale the unit current with absolute temperature, as fe_bias does.
vdd vdda 0 {vdd}
xpb vbp vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=1
bunit vbp 0 i=0.125u*(temper+273.15)/300.15

* References and first integrator output through their source impedance
bvcm vcm_src 0 v=1.30-2.9m*(temper-27)
rvcm vcm_src vcm 400k
xccm vcm 0 cap_cmim w=57.7u l=57.7u m=1
rvcm_sc vcm_src vcm_sc 400k
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1
bv1 v1_src 0 v=v(vcm_src)+0.3
rv1 v1_src v1 10k

* Charge transfer with reset off
von on 0 {vdd}
voff off 0 0
xsc vdda 0 off on on off off v1 vcm_sc i2n v2 sc_int2

* OTA2 with the probe at its inverting gate
* Close the DC loop through a large inductor, since C_I2 alone leaves the operating point undefined.
vcell vdda vdda2 0
xota2 vdda2 0 vbp vcm inn v2 ota_sc
vinj inn i2n dc 0 ac 1
lfb v2 i2n 1e12
xcmp 0 v2 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* Second copy, clocked, for the largest charge transfer
* Give the floating plates of Cs a path, since both phases are low at the operating point.
.option rshunt=1e12
* Drive the phases with real edges through 1 kOhm, ph1 and ph2 each about 475 ns with a 25 ns gap.
vph1 ph1_source 0 pulse(0 {vdd} 0 2n 2n 475n 1u)
rph1 ph1_source ph1 1k
vph1_b ph1_b_source 0 pulse({vdd} 0 0 2n 2n 475n 1u)
rph1_b ph1_b_source ph1_b 1k
vph2 ph2_source 0 pulse(0 {vdd} 500n 2n 2n 475n 1u)
rph2 ph2_source ph2 1k
ven_b en_b_source 0 pwl(0 {vdd} 0.4u {vdd} 0.402u 0)
ren_b en_b_source en_b 1k

* Swing v1 by 0.4 V about vcm, changing in ph2, so every sample is the largest step
vsign sign 0 pulse(-1 1 0.7u 5n 5n 995n 2u)
bv1_step v1_step_src 0 v=v(vcm_src)+0.4*v(sign)
rv1_step v1_step_src v1_step 10k
xsc_step vdda 0 ph1 ph1_b ph2 off en_b v1_step vcm_sc i2n_step v2_step sc_int2
xota2_step vdda 0 vbp vcm i2n_step v2_step ota_sc
xcmp_step 0 v2_step 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
save v(i2n) v(inn) v(vcm) i(vcell) v(v2_step) v(i2n_step)

* Loop gain through C_I2
* Take the loop gain across the differential input, because Cs ties vcm into the loop in ph2.
ac dec 40 10 100meg
let loop = -(v(vcm)-v(i2n))/(v(vcm)-v(inn))
let mag = db(loop)
let phase = cph(loop)*180/pi
meas ac ugf when mag=0 fall=last
meas ac ph find phase at=ugf
let pm = 180+ph
let start = phase[0]
if abs(start) > 90
  echo "loop gain starts at $&start deg, which is not negative feedback"
  let pm = 0
end
let khz = ugf/1e3
echo "pm_deg = $&pm"
echo "ugf_khz = $&khz"

* Supply current of the cell and settling of the largest step
tran 2n 8u
meas tran icell avg i(vcell) from=5u to=8u
let idd = icell*1e6
echo "idd_ua = $&idd"

* Compare v2 at the end of each ph2 with v2 at the end of the next ph1
meas tran up_end find v(v2_step) at=5.975u
meas tran up_held find v(v2_step) at=6.475u
meas tran down_end find v(v2_step) at=6.975u
meas tran down_held find v(v2_step) at=7.475u
meas tran start find v(v2_step) at=5.475u
let step_up_mv = (up_held - start) * 1e3
let step_down_mv = (down_held - up_held) * 1e3
let residues = vector(2)
let residues[0] = abs(up_held - up_end) * 1e3
let residues[1] = abs(down_held - down_end) * 1e3
let residue_mv = vecmax(residues)
if abs(step_up_mv) < 150 or abs(step_down_mv) < 150
  echo "v2 moved by $&step_up_mv and $&step_down_mv mV, not by a whole step"
  let residue_mv = 1000
end
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "residue_mv = $&residue_mv"
.endc
.end
