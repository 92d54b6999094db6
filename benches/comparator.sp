Comparator decisions at 2 mV and the hold of bs

* Start the latches at a solvable operating point
.option rshunt=1e12

* Supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* Clock at vdda level with real edges, falling at 1 us and every 1 us after, enable while ck is low
vck ck_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rck ck_source ck 1k
ven_b en_b_source 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)
ren_b en_b_source en_b 1k

* References and integrator nodes through their source impedances
bvcm vcm_source 0 v=1.30-2.9m*(temper-27)
rvcm vcm_source vcm 400k
xccm vcm 0 cap_cmim w=40u l=40u m=1
rvcm_sc vcm_source vcm_sc 400k
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1
* Return C1 to ground, since the 2 mV decision is checked with a first-integrator output that
* holds against kickback. Through C1 to a 10 kOhm summing node the kickback on v1 moves the
* threshold by 10 to 20 mV.
rv1 vcm_source v1 10k
xc1 v1 0 cap_cmim w=56.6u l=56.6u m=1
rsum vcm_source sum 10k
rdump vcm_source dump 10k
rint2 vcm_source int2_n 10k

* Step v2 by 2 mV about vcm while ck is high, in the pattern + + - - + - + -
vsign sign 0 pwl(0 1 2.75u 1 2.76u -1 4.75u -1 4.76u 1 5.75u 1 5.76u -1 6.75u -1 6.76u 1 7.75u 1 7.76u -1)
bv2 v2_source 0 v=v(vcm_source)+2m*v(sign)
rv2 v2_source v2 1k

* Currents that the steering switches carry
iptat vdda iptat 0.5u
ictat ictat 0 0.6u

* Quantizer with its real loads
xclock vdda 0 en_b ck ph1 ph1_b ph2 ph2_b latch clockgen
xint2 vdda 0 ph1 ph1_b ph2 ph2_b en_b v1 vcm_sc int2_n v2_int sc_int2
rv2_int v2 v2_int 10k
xcomp vdda 0 en_b latch v2 v1 vcm bs bs_b comparator
xsteer vdda 0 bs bs_b en_b iptat ictat sum dump v1 dac_steer
xdown vddd 0 bs bit level_down
xbit bit_b bit vddd 0 sg13g2_inv_1

.control
set num_threads=1
save v(bs) v(sign) v(ck) v(vdda) v(latch)
echo "comparator: 9 clock periods, 8 decisions"
tran 1n 9.5u
let half = mean(v(vdda)) / 2

* Check that bs rests low while disabled and that no evaluation starts before the first high ck
let bs_disabled = -100
let latch_early = -100
meas tran bs_disabled find v(bs) at=0.25u
meas tran latch_early max v(latch) from=0.31u to=0.49u
let early_faults = 0
if bs_disabled lt -1 or bs_disabled gt half
  let early_faults = early_faults + 1
end
if latch_early lt -1 or latch_early gt half
  let early_faults = early_faults + 1
end
echo "early_faults = $&early_faults"

let wrong = 0
let unheld = 0
let failed = 0
let k = 0

* Check each decision against the sign of v2 - vcm, just after it, after the rising edge and
* just before the next decision
while k < 8
  let edge = 1u + k * 1u
  let t_input = edge - 0.1u
  let t_early = edge + 0.1u
  let t_mid = edge + 0.55u
  let t_late = edge + 0.98u
  let sign_now = 0
  let b_early = -100
  let b_mid = -100
  let b_late = -100
  meas tran sign_now find v(sign) at=$&t_input
  meas tran b_early find v(bs) at=$&t_early
  meas tran b_mid find v(bs) at=$&t_mid
  meas tran b_late find v(bs) at=$&t_late
  if b_early lt -1 or b_mid lt -1 or b_late lt -1 or sign_now eq 0
    let failed = failed + 1
  end
  let bit = b_early gt half
  let want = sign_now lt 0
  if bit ne want
    let wrong = wrong + 1
  end
  if (b_mid gt half) ne bit or (b_late gt half) ne bit
    let unheld = unheld + 1
  end
  let k = k + 1
end
let wrong_decisions = wrong + failed
let unheld_bits = unheld + failed
echo "decisions = $&k"
echo "wrong_decisions = $&wrong_decisions"
echo "unheld_bits = $&unheld_bits"
.endc
.end
