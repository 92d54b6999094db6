CTAT source loop phase margin, follower's drain on sum and on dump

* Supplies and enable, held running
vvdda vdda 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* Front-end cells, with the CTAT loop broken at the amplifier's sense input
* The follower's source (rctat, the top of R_CTAT) drives the probe, and the amplifier's
* minus input (sense) is its load, so the loop through amplifier and follower is opened once.
xcore vdda 0 vgn vgp vcn vcp d2 vbe iptat rctat fe_core
xbias vdda 0 vgn vbp vcn vcp vref vref_filtered vcm vcm_sc fe_bias
xota vdda 0 en_b vbp vref_filtered d2 vgn fe_ota
xstart vdda 0 en en_b vbp vgp vgn d2 vref vref_filtered vcp fe_startup
xctat vdda_ctat 0 en_b vbp vbe sense rctat ictat_source ctat_source
vcell_ctat vdda vdda_ctat dc 0

* Tian probe, voltage in series and current into the follower's side
vinject rctat sense dc 0 ac 0
iinject 0 rctat dc 0 ac 0

* Meter on the follower's drain
vmeter ictat ictat_source dc 0

* Modulator around both current outputs: steering, OTA1 with C1, dumper
* The inductor closes OTA1's DC loop and leaves C1 alone in the loop at every probed
* frequency, since C1 by itself leaves the operating point undefined. When the operating point
* comes from the power-up transient below, the inductor cannot build its current, so rfb
* carries it, with v1 up to 0.16 V from sum. rfb moves the phase margin by less than 0.01 deg.
xsteer vdda 0 bs bs_b en_b iptat ictat sum dump v1 dac_steer
xota1 vdda 0 vbp vcm sum v1 ota_miller
xc1 sum v1 cap_cmim w=56.6u l=56.6u m=1
lfb v1 sum 1e12
rfb v1 sum 200k
xdump vdda 0 vbp vcm dump dump dumper
xccm vcm 0 cap_cmim w=40u l=40u m=1
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1

* Bias units of the rest of the modulator
xbias_users bias_sink vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=16
xbias_sink bias_sink bias_sink 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=16

* Bit level through the latch's output resistance, bit 1 first
vbit bit_source 0 dc {vdd}
vbit_b bit_b_source 0 dc 0
rbit bit_source bs 2k
rbit_b bit_b_source bs_b 2k

* Start from the running state at each corner
* Every node is guessed from its settled value, picked by the corner's logic supply, which is
* 1.08 V at -20 C and 1.32 V at 110 C at every corner and crossing. A guess from another
* corner can land the operating point in the zero-current state.
.include $ROOT/build/guess/ctat.inc

.control
set num_threads=1
save v(rctat) vinject#branch v(vbe) v(sense) v(ictat) v(vcm) v(sum) v(xctat.y) v(vdda)
+ v(xcore.rtop) v(xcore.q8) vmeter#branch vcell_ctat#branch

* Fall back on a power-up where Newton fails
* With typical or slow npn13G2 at 110 C, Newton never converges from these guesses, not even
* from the settled values, and gmin or source stepping end in the zero-current state. So skip
* both, and let the transient operating point ramp the supplies over 20 us and run to 150 us,
* while the start-up branch starts the front end. Every analysis below repeats it.
optran 1 0 0 10n 150u 20u

* Follower's drain on sum
op
let ptat_op = op1.v(xcore.rtop) - op1.v(xcore.q8)
let ictat_op = op1.vmeter#branch
let sum_offset = op1.v(sum) - op1.v(vcm)
let offset_op = (op1.v(vbe) - op1.v(rctat))*1e3
let vds_op = op1.v(ictat) - op1.v(rctat)
let ictat_ua = ictat_op*1e6
let vbe_op = op1.v(vbe)
let rctat_op = op1.v(rctat)
let gate_op = op1.v(xctat.y)
let vcm_op = op1.v(vcm)
echo "drain on sum: across R_PTAT $&ptat_op V, vbe $&vbe_op V, rctat $&rctat_op V, gate $&gate_op V, vcm $&vcm_op V"
echo "vbe_v = $&vbe_op"
echo "rctat_v = $&rctat_op"
echo "ictat_ua = $&ictat_ua"
echo "offset_mv = $&offset_op"
echo "follower_vds_v = $&vds_op"
let amplifier_ua = op1.vcell_ctat#branch*1e6
echo "amplifier_idd_ua = $&amplifier_ua"

* Refuse a zero-current or unsettled operating point, whose loop gain means nothing
let live = 1
if ptat_op < 0.02
  let live = 0
end
if ictat_op < 0.2e-6
  let live = 0
end
if live = 0
  echo "Error: the front end or the CTAT source sits in its zero-current state"
end
if abs(sum_offset) > 0.01
  let live = 0
  echo "Error: sum sits $&sum_offset V from vcm, so OTA1 has not settled"
end

* Inject voltage, then current
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 1 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 100meg

* Combine both runs into the loop gain (Tian)
let vv = ac1.v(rctat)
let iv = ac1.vinject#branch
let vi = ac2.v(rctat)
let ii = ac2.vinject#branch
let loopgain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let start_deg = phase_deg[0]
let dc_gain = gain_db[0]
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let pm = 180 + phase_at_ugf
if abs(start_deg) > 90
  echo "loop gain starts at $&start_deg deg, which is not negative feedback"
  let pm = 0
end
if op1.live = 0
  let pm = 0
end
let ugf_k = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
echo "loop_gain_db = $&dc_gain"

* Move the bit to 0 at the same supply
let supply = op1.v(vdda)
alter vbit dc=0
alter vbit_b dc=$&supply

* Follower's drain on dump
op
let ptat_op = op2.v(xcore.rtop) - op2.v(xcore.q8)
let ictat_op = op2.vmeter#branch
let sum_offset = op2.v(sum) - op2.v(vcm)
let offset_op = (op2.v(vbe) - op2.v(rctat))*1e3
let vds_op = op2.v(ictat) - op2.v(rctat)
let ictat_ua = ictat_op*1e6
let vbe_op = op2.v(vbe)
let rctat_op = op2.v(rctat)
let gate_op = op2.v(xctat.y)
let vcm_op = op2.v(vcm)
echo "drain on dump: across R_PTAT $&ptat_op V, vbe $&vbe_op V, rctat $&rctat_op V, gate $&gate_op V, vcm $&vcm_op V"
echo "vbe_v = $&vbe_op"
echo "rctat_v = $&rctat_op"
echo "ictat_ua = $&ictat_ua"
echo "offset_mv = $&offset_op"
echo "follower_vds_v = $&vds_op"

* Refuse a zero-current or unsettled operating point, whose loop gain means nothing
let live = 1
if ptat_op < 0.02
  let live = 0
end
if ictat_op < 0.2e-6
  let live = 0
end
if live = 0
  echo "Error: the front end or the CTAT source sits in its zero-current state"
end
if abs(sum_offset) > 0.01
  let live = 0
  echo "Error: sum sits $&sum_offset V from vcm, so OTA1 has not settled"
end

* Inject voltage, then current
alter vinject acmag=1
alter iinject acmag=0
ac dec 20 1 100meg
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1 100meg

* Combine both runs into the loop gain (Tian)
let vv = ac3.v(rctat)
let iv = ac3.vinject#branch
let vi = ac4.v(rctat)
let ii = ac4.vinject#branch
let loopgain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
let start_deg = phase_deg[0]
let dc_gain = gain_db[0]
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let pm = 180 + phase_at_ugf
if abs(start_deg) > 90
  echo "loop gain starts at $&start_deg deg, which is not negative feedback"
  let pm = 0
end
if op2.live = 0
  let pm = 0
end
let ugf_k = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_k"
echo "loop_gain_db = $&dc_gain"
rusage totiter accept time
.endc
.end
