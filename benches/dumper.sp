Dump-node follower loop and supply current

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

* Summing node held by OTA1
rsum vcm_src sum 1k

* Cascode gate for the I_PTAT stand-in
bcas cas 0 v=v(vdda)-1.2

* Switch gate levels
von on 0 {vdd}
voff off 0 0

* Sourcing I_CTAT, bit 0
vcells vdda vddas 0
xdus vddas 0 vbp vcm inns dumps dumper
vinjs inns dumps dc 0 ac 1
xctats vdda 0 off vbp vbe rts rts ics ctat_source
xrsa rts ns1 0 rppd w=1u l=440u m=1 b=0
xrsb ns1 ns2 0 rppd w=1u l=440u m=1 b=0
xrsc ns2 ns3 0 rppd w=1u l=440u m=1 b=0
xrsd ns3 ns4 0 rppd w=1u l=440u m=1 b=0
xrse ns4 ns5 0 rppd w=1u l=440u m=1 b=0
xrsf ns5 ns6 0 rppd w=1u l=440u m=1 b=0
xrsg ns6 ns7 0 rppd w=1u l=440u m=1 b=0
xrsh ns7 0 0 rppd w=1u l=440u m=1 b=0
xpps pcs vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=4
xpcs ips cas pcs vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xsas ips on sum 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsbs ips off dumps 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xscs ics off sum 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsds ics on dumps 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcds dumps 0 cparasitic C=5f

* Sinking I_PTAT, bit 1
vcellk vdda vddak 0
xduk vddak 0 vbp vcm innk dumpk dumper
vinjk innk dumpk dc 0 ac 1
xctatk vdda 0 off vbp vbe rtk rtk ick ctat_source
xrka rtk nk1 0 rppd w=1u l=440u m=1 b=0
xrkb nk1 nk2 0 rppd w=1u l=440u m=1 b=0
xrkc nk2 nk3 0 rppd w=1u l=440u m=1 b=0
xrkd nk3 nk4 0 rppd w=1u l=440u m=1 b=0
xrke nk4 nk5 0 rppd w=1u l=440u m=1 b=0
xrkf nk5 nk6 0 rppd w=1u l=440u m=1 b=0
xrkg nk6 nk7 0 rppd w=1u l=440u m=1 b=0
xrkh nk7 0 0 rppd w=1u l=440u m=1 b=0
xppk pck vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=4
xpck ipk cas pck vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
xsak ipk off sum 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsbk ipk on dumpk 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsck ick on sum 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsdk ick off dumpk 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xcdk dumpk 0 cparasitic C=5f

.control
set num_threads=1
save v(dumps) v(inns) v(dumpk) v(innk) v(vcm) i(vcells) i(vcellk)
op

* DC error of the dump node
let errs = (v(dumps)-v(vcm))*1e3
let errk = (v(dumpk)-v(vcm))*1e3
echo "error_source_mv = $&errs"
echo "error_sink_mv = $&errk"

* Loop gain of each load case
* Take the loop gain across the differential input, because vcm moves slightly with the loop.
ac dec 40 10 100meg
let loops = -(v(vcm)-v(dumps))/(v(vcm)-v(inns))
let mags = db(loops)
let phases = cph(loops)*180/pi
meas ac ugfs when mags=0 fall=last
meas ac phs find phases at=ugfs
let pms = 180+phs
let starts = phases[0]
if abs(starts) > 90
  echo "loop gain starts at $&starts deg, which is not negative feedback"
  let pms = 0
end
let khzs = ugfs/1e3
echo "pm_deg = $&pms"
echo "ugf_khz = $&khzs"
let loopk = -(v(vcm)-v(dumpk))/(v(vcm)-v(innk))
let magk = db(loopk)
let phasek = cph(loopk)*180/pi
meas ac ugfk when magk=0 fall=last
meas ac phk find phasek at=ugfk
let pmk = 180+phk
let startk = phasek[0]
if abs(startk) > 90
  echo "loop gain starts at $&startk deg, which is not negative feedback"
  let pmk = 0
end
let khzk = ugfk/1e3
echo "pm_deg = $&pmk"
echo "ugf_khz = $&khzk"

* Supply current while sinking, then while sourcing I_CTAT
tran 20n 10u
meas tran icellk avg i(vcellk) from=5u to=10u
meas tran icells avg i(vcells) from=5u to=10u
let idd = icellk*1e6
let idds = icells*1e6
echo "idd_ua = $&idd"
echo "idd_source_ua = $&idds"
.endc
.end
