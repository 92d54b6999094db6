* Supplies and enable, held running
vvdda vdda 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* Front-end cells, with the loop broken at fe_ota's output
* Break vgn between fe_ota, which holds C_c and R_z, and the gates it drives (N1, N2, N3,
* start-up and clamps), so the mirror path and the V_REF path through N3 both return through
* the probe. C_c stays on the amplifier side as in any two-stage amplifier, because on the
* gate side it would close a local positive loop (vgn, N2, d2, C_c) outside the probe.
xcore vdda 0 vgn vgp vcn vcp d2 vbe iptat rctat fe_core
xbias vdda 0 vgn vbp vcn vcp vref vref_filtered vcm fe_bias
xota vdda 0 en_b vbp vref_filtered d2 vgn_ota fe_ota
xstart vdda 0 en en_b vbp vgp vgn d2 vref vref_filtered fe_startup
xctat vdda 0 en_b vbp vbe rctat rctat ictat ctat_source

* Tian probe, voltage in series and current into the amplifier side
vinject vgn_ota vgn dc 0 ac 0
iinject 0 vgn_ota dc 0 ac 0

* Modulator stand-in with 24 bias units on vbp, vcm decoupling, and iptat and ictat near vcm
xbias_users bias_sink vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=24
xbias_sink bias_sink bias_sink 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=24
xcm vcm 0 cap_cmim w=36u l=36u m=1
xsum_top iptat iptat sum_mid 0 npn13G2 Nx=4
xsum_bottom sum_mid sum_mid 0 0 npn13G2 Nx=4
xdump_bias dump_gate vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=5
xdump_diode dump_gate dump_gate dump_ref 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xdump_top dump_ref dump_ref dump_mid 0 npn13G2 Nx=4
xdump_bottom dump_mid dump_mid 0 0 npn13G2 Nx=4
xdump vdda dump_gate ictat 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Start from the running state at each corner
* Guess every node from its settled start-up value, picked by the corner's logic supply,
* which is 1.08 V at -20 C and 1.32 V at 110 C at every corner and crossing. Nodes near vdda
* are guessed from vdda. The OTA tail at 110 C follows both vdda and V_REF, so its guess is a
* line through the settled values at 2.97 V and 3.63 V. A guess from another corner can land
* the operating point in the zero-current state. Each npn13G2 thermal node starts at zero
* rise, or its self-heating model can return NaN at 110 C.
.param cold = {vddd < 1.15}
.param hot = {vddd > 1.25}
.nodeset v(vgn)={cold ? 1.503 : hot ? 1.039 : 1.327}
+ v(d2)={cold ? 1.370 : hot ? 0.956 : 1.221}
+ v(vref)={cold ? 1.371 : hot ? 0.957 : 1.223}
+ v(vref_filtered)={cold ? 1.371 : hot ? 0.957 : 1.223}
+ v(vgp)={vdd - (cold ? 1.131 : hot ? 1.129 : 1.116)}
+ v(vcn)={cold ? 1.778 : hot ? 1.443 : 1.644}
+ v(vcp)={vdd - (cold ? 1.369 : hot ? 1.541 : 1.413)}
+ v(xcore.q1)={cold ? 0.685 : hot ? 0.478 : 0.611}
+ v(xcore.rtop)={cold ? 0.685 : hot ? 0.478 : 0.611}
+ v(xcore.q8)={cold ? 0.639 : hot ? 0.407 : 0.556}
+ v(xcore.n1d)={cold ? 0.887 : hot ? 0.767 : 0.842}
+ v(xcore.n2d)={cold ? 0.886 : hot ? 0.761 : 0.839}
+ v(xcore.p1d)={vdd - (cold ? 0.457 : hot ? 0.757 : 0.561)}
+ v(xcore.p2d)={vdd - (cold ? 0.458 : hot ? 0.758 : 0.562)}
+ v(xbias.qb)={cold ? 0.686 : hot ? 0.479 : 0.611}
+ v(xbias.qr)={cold ? 0.686 : hot ? 0.479 : 0.611}
+ v(xbias.qm)={cold ? 0.686 : hot ? 0.479 : 0.611}
+ v(xbias.qcn)={cold ? 0.686 : hot ? 0.479 : 0.611}
+ v(xbias.vbn)={cold ? 0.722 : hot ? 0.561 : 0.655}
+ v(xota.tail)={cold ? vdd - 0.621 : hot ? 1.130 + 0.248*vdd : vdd - 1.046}
+ v(xota.na)={cold ? 0.774 : hot ? 0.642 : 0.717}
+ v(vbp)={vdd - (cold ? 0.899 : hot ? 0.748 : 0.833)}
+ v(vcm)={cold ? 1.371 : hot ? 0.957 : 1.223}
+ v(vbe)={cold ? 0.670 : hot ? 0.455 : 0.593}
+ v(iptat)={cold ? 1.373 : hot ? 0.959 : 1.224}
+ v(ictat)={cold ? 1.369 : hot ? 0.956 : 1.221}
+ v(sum_mid)={cold ? 0.686 : hot ? 0.479 : 0.612}
+ v(dump_mid)={cold ? 0.686 : hot ? 0.479 : 0.612}
+ v(rctat)={cold ? 0.670 : hot ? 0.455 : 0.593}
+ v(xctat.tail)={cold ? 1.455 : hot ? 1.014 : 1.287}
+ v(xctat.dn)={cold ? 0.749 : hot ? 0.602 : 0.686}
+ v(xctat.x)={cold ? 0.755 : hot ? 0.609 : 0.693}
+ v(xctat.z)={cold ? 0.755 : hot ? 0.609 : 0.693}
+ v(xctat.y)={cold ? 1.532 : hot ? 1.038 : 1.348}
+ v(dump_ref)={cold ? 1.371 : hot ? 0.957 : 1.223}
+ v(dump_gate)={cold ? 2.30 : hot ? 1.70 : 2.07}
+ v(bias_sink)={cold ? 0.722 : hot ? 0.561 : 0.655}
+ v(vgn_ota)={cold ? 1.503 : hot ? 1.039 : 1.327}
+ v(xstart.x)={vdd} v(xstart.xb)=0
+ v(xbias.xqba.t)=0 v(xbias.xqbb.t)=0 v(xbias.xqr1.t)=0
+ v(xbias.xqr2.t)=0 v(xbias.xqm1.t)=0 v(xbias.xqm2.t)=0 v(xbias.xqcn.t)=0 v(xsum_top.t)=0
+ v(xsum_bottom.t)=0 v(xdump_top.t)=0 v(xdump_bottom.t)=0


* Start each npn13G2 of the core, named alike in the schematic and the extraction at zero rise
.nodeset v(xcore.xq1-1.t)=0 v(xcore.xq1-2.t)=0 v(xcore.xq1-3.t)=0 v(xcore.xq1-4.t)=0 v(xcore.xq8-1.t)=0
+ v(xcore.xq8-2.t)=0 v(xcore.xq8-3.t)=0 v(xcore.xq8-4.t)=0 v(xcore.xq8-5.t)=0
+ v(xcore.xq8-6.t)=0 v(xcore.xq8-7.t)=0 v(xcore.xq8-8.t)=0 v(xcore.xq8-9.t)=0
+ v(xcore.xq8-10.t)=0 v(xcore.xq8-11.t)=0 v(xcore.xq8-12.t)=0 v(xcore.xq8-13.t)=0
+ v(xcore.xq8-14.t)=0 v(xcore.xq8-15.t)=0 v(xcore.xq8-16.t)=0 v(xcore.xq8-17.t)=0
+ v(xcore.xq8-18.t)=0 v(xcore.xq8-19.t)=0 v(xcore.xq8-20.t)=0 v(xcore.xq8-21.t)=0
+ v(xcore.xq8-22.t)=0 v(xcore.xq8-23.t)=0 v(xcore.xq8-24.t)=0 v(xcore.xq8-25.t)=0
+ v(xcore.xq8-26.t)=0 v(xcore.xq8-27.t)=0 v(xcore.xq8-28.t)=0 v(xcore.xq8-29.t)=0
+ v(xcore.xq8-30.t)=0 v(xcore.xq8-31.t)=0 v(xcore.xq8-32.t)=0 v(xcore.xqc-1.t)=0
+ v(xcore.xqc-2.t)=0 v(xcore.xqc-3.t)=0 v(xcore.xqc-4.t)=0 v(xcore.xqc-5.t)=0 v(xcore.xqc-6.t)=0
+ v(xcore.xqc-7.t)=0 v(xcore.xqc-8.t)=0

.control
set num_threads=1
save v(vgn_ota) vinject#branch v(vgn) v(d2) v(vref_filtered) v(xcore.rtop) v(xcore.q8)

* Fall back on a power-up where Newton fails
* With typical or slow npn13G2 at 110 C, Newton never converges from these guesses, not even
* from the settled values, and gmin or source stepping end in the zero-current state. So skip
* both, and let the transient operating point ramp the supplies over 20 us and run to 150 us,
* while the start-up branch starts the loop. Every analysis below repeats it.
optran 1 0 0 10n 150u 20u
op

* Refuse a zero-current or unsettled operating point, whose loop gain means nothing
let ptat_op = v(xcore.rtop) - v(xcore.q8)
let d2_offset = v(d2) - v(vref_filtered)
echo "operating point: vgn $&v(vgn) V, d2 $&v(d2) V, across R_PTAT $&ptat_op V"
if ptat_op < 0.02
  echo "Error: the front end sits in its zero-current state"
end
if abs(d2_offset) > 0.01
  echo "Error: d2 sits $&d2_offset V from V_REF, so the loop has not settled"
end

* Inject voltage, then current
alter vinject acmag=1
ac dec 20 0.01 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 0.01 100meg

* Combine both runs into the loop gain (Tian)
let vv = ac1.v(vgn_ota)
let iv = ac1.vinject#branch
let vi = ac2.v(vgn_ota)
let ii = ac2.vinject#branch
let loopgain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)

* Read the crossover
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let pm = 180 + phase_at_ugf
let ugf_k = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
rusage totiter accept time
.endc
