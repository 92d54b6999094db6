First integrator amplifier loop and supply current

* Supply and bias stand-in
* Scale the unit current with absolute temperature, as fe_bias does.
vdd vdda 0 {vdd}
xpb vbp vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=1
bunit vbp 0 i=0.125u*(temper+273.15)/300.15

* References through their source impedance
* Give vbe and vcm the temperature slopes of the kit's npn13G2.
bvbe vbe_src 0 v=0.65-1.5m*(temper-27)
rvbe vbe_src vbe 50k
bvcm vcm_src 0 v=1.30-2.9m*(temper-27)
rvcm vcm_src vcm 400k
xccm vcm 0 cap_cmim w=57.7u l=57.7u m=1
rvcm_sc vcm_src vcm_sc 400k
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1
rdump vcm_src dump 1k

* Cascode gate for the I_PTAT stand-in
bcas cas 0 v=v(vdda)-1.2

* Switch gate levels
von on 0 {vdd}
voff off 0 0

* Bit 1 with I_CTAT on sum
* Close the DC loop through a large inductor, since C1 alone leaves the operating point
* undefined.
vcell1 vdda vdda1 0
xota1 vdda1 0 vbp vcm inn1 v1a ota_miller
vinj1 inn1 sum1 dc 0 ac 1
xci1 sum1 v1a cap_cmim w=56.6u l=56.6u m=1
lfb1 v1a sum1 1e12
xctat1 vdda 0 off vbp vbe rt1 rt1 ic1 ctat_source
xr1a rt1 n1a 0 rppd w=1u l=440u m=1 b=0
xr1b n1a n1b 0 rppd w=1u l=440u m=1 b=0
xr1c n1b n1c 0 rppd w=1u l=440u m=1 b=0
xr1d n1c n1d 0 rppd w=1u l=440u m=1 b=0
xr1e n1d n1e 0 rppd w=1u l=440u m=1 b=0
xr1f n1e n1f 0 rppd w=1u l=440u m=1 b=0
xr1g n1f n1g 0 rppd w=1u l=440u m=1 b=0
xr1h n1g 0 0 rppd w=1u l=440u m=1 b=0
xpp1 pc1 vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=4
xpc1 ip1 cas pc1 vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xsa1 ip1 off sum1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsb1 ip1 on dump 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsc1 ic1 on sum1 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsd1 ic1 off dump 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcsum1 sum1 0 cparasitic C=5f
xsc_1 vdda 0 on off off on on v1a vcm_sc i2n1 v2a sc_int2
xo2_1 vdda 0 vbp vcm i2n1 v2a ota_sc
xcmp1 0 v1a 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* Bit 0 with I_PTAT on sum
vcell0 vdda vdda0 0
xota0 vdda0 0 vbp vcm inn0 v1b ota_miller
vinj0 inn0 sum0 dc 0 ac 1
xci0 sum0 v1b cap_cmim w=56.6u l=56.6u m=1
lfb0 v1b sum0 1e12
xctat0 vdda 0 off vbp vbe rt0 rt0 ic0 ctat_source
xr0a rt0 n0a 0 rppd w=1u l=440u m=1 b=0
xr0b n0a n0b 0 rppd w=1u l=440u m=1 b=0
xr0c n0b n0c 0 rppd w=1u l=440u m=1 b=0
xr0d n0c n0d 0 rppd w=1u l=440u m=1 b=0
xr0e n0d n0e 0 rppd w=1u l=440u m=1 b=0
xr0f n0e n0f 0 rppd w=1u l=440u m=1 b=0
xr0g n0f n0g 0 rppd w=1u l=440u m=1 b=0
xr0h n0g 0 0 rppd w=1u l=440u m=1 b=0
xpp0 pc0 vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=4
xpc0 ip0 cas pc0 vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xsa0 ip0 on sum0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsb0 ip0 off dump 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsc0 ic0 off sum0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsd0 ic0 on dump 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcsum0 sum0 0 cparasitic C=5f
xsc_0 vdda 0 on off off on on v1b vcm_sc i2n0 v2b sc_int2
xo2_0 vdda 0 vbp vcm i2n0 v2b ota_sc
xcmp0 0 v1b 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1
save v(sum1) v(inn1) v(sum0) v(inn0) v(vcm) i(vcell1)

* Loop gain of each bit state
* Take the loop gain across the differential input, because vcm moves slightly with the loop.
ac dec 40 10 100meg
let loop1 = -(v(vcm)-v(sum1))/(v(vcm)-v(inn1))
let mag1 = db(loop1)
let phase1 = cph(loop1)*180/pi
meas ac ugf1 when mag1=0 fall=last
meas ac ph1 find phase1 at=ugf1
let pm1 = 180+ph1
let start1 = phase1[0]
if abs(start1) > 90
  echo "loop gain starts at $&start1 deg, which is not negative feedback"
  let pm1 = 0
end
let khz1 = ugf1/1e3
echo "pm_deg = $&pm1"
echo "ugf_khz = $&khz1"
let loop0 = -(v(vcm)-v(sum0))/(v(vcm)-v(inn0))
let mag0 = db(loop0)
let phase0 = cph(loop0)*180/pi
meas ac ugf0 when mag0=0 fall=last
meas ac ph0 find phase0 at=ugf0
let pm0 = 180+ph0
let start0 = phase0[0]
if abs(start0) > 90
  echo "loop gain starts at $&start0 deg, which is not negative feedback"
  let pm0 = 0
end
let khz0 = ugf0/1e3
echo "pm_deg = $&pm0"
echo "ugf_khz = $&khz0"

* Supply current of one cell
tran 20n 10u
meas tran icell avg i(vcell1) from=5u to=10u
let idd = icell*1e6
echo "idd_ua = $&idd"
.endc
.end
