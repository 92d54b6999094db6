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
xbias vdda 0 vgn vbp vcn vcp vref vref_filtered vcm vcm_sc fe_bias
xota vdda 0 en_b vbp vref_filtered d2 vgn_ota fe_ota
xstart vdda 0 en en_b vbp vgp vgn d2 vref vref_filtered vcp fe_startup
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

* Threshold replica of one PMOS signal unit, outside the front end
* Two diode-connected copies of a unit of fe_core (keep their size equal to it) at 0.125 and
* 0.5 uA give its threshold by the square law, VT = 2 VSG(I) - VSG(4 I). This reads 40 to 60 mV
* below the model's own threshold, so the headroom printed below errs low. Only node voltages
* are used, because the extracted core's devices are renumbered.
xunit_low unit_low unit_low vdda vdda sg13_hv_pmos w=0.8u l=22.5u ng=1 m=1
iunit_low unit_low 0 dc 0.125u
xunit_high unit_high unit_high vdda vdda sg13_hv_pmos w=0.8u l=22.5u ng=1 m=1
iunit_high unit_high 0 dc 0.5u

* Start from the running state at each corner
* Every front-end node is guessed from its settled value, picked by the corner's logic supply,
* which is 1.08 V at -20 C and 1.32 V at 110 C at every corner and crossing. A guess from
* another corner can land the operating point in the zero-current state.
.include $ROOT/build/guess/loop.inc

* Guess the stand-ins' own nodes, and start their npn13G2 at zero rise
.nodeset v(dump_gate)={cold ? 2.30 : hot ? 1.70 : 2.07}
+ v(xsum_top.t)=0 v(xsum_bottom.t)=0 v(xdump_top.t)=0 v(xdump_bottom.t)=0

.control
set num_threads=1
save v(vgn_ota) vinject#branch v(vgn) v(d2) v(vref_filtered) v(xcore.rtop) v(xcore.q8)
+ v(vdda) v(vgp) v(unit_low) v(unit_high) v(xcore.p1d) v(xcore.p2d) v(xcore.pdd) v(xcore.pcd)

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

* Print each signal unit's headroom, VSD less its overdrive
let unit_threshold = 2 * (v(vdda) - v(unit_low)) - (v(vdda) - v(unit_high))
let unit_overdrive = v(vdda) - v(vgp) - unit_threshold
let p1_headroom = v(vdda) - v(xcore.p1d) - unit_overdrive
let p2_headroom = v(vdda) - v(xcore.p2d) - unit_overdrive
let pdac_headroom = v(vdda) - v(xcore.pdd) - unit_overdrive
let pc_headroom = v(vdda) - v(xcore.pcd) - unit_overdrive

* Take the worst unit as one expression, so that a missing unit leaves no figure
let low_p1_p2 = (p1_headroom + p2_headroom - abs(p1_headroom - p2_headroom)) / 2
let low_pdac_pc = (pdac_headroom + pc_headroom - abs(pdac_headroom - pc_headroom)) / 2
let headroom_min = (low_p1_p2 + low_pdac_pc - abs(low_p1_p2 - low_pdac_pc)) / 2
echo "unit_threshold_v = $&unit_threshold"
echo "unit_overdrive_v = $&unit_overdrive"
echo "p1_headroom_v = $&p1_headroom"
echo "p2_headroom_v = $&p2_headroom"
echo "pdac_headroom_v = $&pdac_headroom"
echo "pc_headroom_v = $&pc_headroom"
echo "headroom_min_v = $&headroom_min"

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
