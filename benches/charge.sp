Charge per bit at the summing node

.include $ROOT/spice/frontend.spice

* Supply, front end held running
vvdda vdda 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
xfe vdda 0 en en_b vbp vcm vcm_sc vbe iptat_fe ictat_fe frontend

* Meters on both current outputs, read for the DC currents
vmeter_ptat iptat_fe iptat dc 0
vmeter_ctat ictat ictat_fe dc 0

* First integrator, steering and dumper as in the modulator
* Meter the summing node between dac_steer and the node that OTA1 holds.
xsteer vdda_steer 0 bs bs_b reset iptat ictat sum_steer dump v1 dac_steer
vmeter_sum sum_steer sum dc 0
xota1 vdda 0 vbp vcm sum v1 ota_miller
xc1 sum v1 cap_cmim w=56.6u l=56.6u m=1
xdump vdda_dump 0 vbp vcm dump dump dumper

* Supply meters of the steering and the dumper
vcell_steer vdda vdda_steer dc 0
vcell_dump vdda vdda_dump dc 0
xccm vcm 0 cap_cmim w=40u l=40u m=1
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1

* Bias units of the rest of the modulator
xbias_users bias_sink vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=16
xbias_sink bias_sink bias_sink 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=16

* Integrator reset, released at 5.9 us
vreset reset_source 0 pwl(0 {vdd} 5.9u {vdd} 5.902u 0)
rreset reset_source reset 1k

* Bits 0 0 1 0 1 0 1 0 from 5 us, 1 us each, through the latch's output resistance
* Every 1 sits between two 0s and the 0s at 8 and 10 us sit between two 1s.
vbit bit_source 0 pwl(0 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd} 10u {vdd}
+ 10.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0)
vbit_b bit_b_source 0 pwl(0 {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd} 9u {vdd} 9.002u 0 10u 0
+ 10.002u {vdd} 11u {vdd} 11.002u 0 12u 0 12.002u {vdd})
rbit bit_source bs 2k
rbit_b bit_b_source bs_b 2k

* Start from the running state at each corner
* Every node is guessed from its settled value, picked by the corner's logic supply, which is
* 1.08 V at -20 C and 1.32 V at 110 C at every corner and crossing.
.include $ROOT/build/guess/charge.inc

.control
set num_threads=1
save vcell_steer#branch vcell_dump#branch vmeter_sum#branch vmeter_ptat#branch vmeter_ctat#branch v(v1) v(sum) v(vcm) v(dump) v(xfe.rctat) v(vbe)
+ v(xfe.xcore.rtop) v(xfe.xcore.q8)

* DC currents with bit 0 held
op
let iptat_dc = vmeter_ptat#branch
let ictat_dc = vmeter_ctat#branch
let ptat_op = v(xfe.xcore.rtop) - v(xfe.xcore.q8)
let iptat_ua = iptat_dc*1e6
let ictat_ua = ictat_dc*1e6
echo "iptat_ua = $&iptat_ua"
echo "ictat_ua = $&ictat_ua"
if ptat_op < 0.02
  echo "Error: the front end sits in its zero-current state"
end
if ictat_dc < 0.2e-6
  echo "Error: the CTAT source carries no current"
end

* Bit pattern
tran 2n 13u 0 5n

* Charge into the summing node around each isolated bit
* Each window spans the bit and half of each neighbour, whose charge is taken at the DC
* current, so the rest is the bit's own charge including both of its switching edges.
let period = 1u
meas tran q_one_a integ vmeter_sum#branch from=6.5u to=8.5u
meas tran q_one_b integ vmeter_sum#branch from=8.5u to=10.5u
meas tran q_one_c integ vmeter_sum#branch from=10.5u to=12.5u
meas tran q_zero_a integ vmeter_sum#branch from=7.5u to=9.5u
meas tran q_zero_b integ vmeter_sum#branch from=9.5u to=11.5u
let ctat_a = 100*((q_one_a - op1.iptat_dc*period)/(-op1.ictat_dc*period) - 1)
let ctat_b = 100*((q_one_b - op1.iptat_dc*period)/(-op1.ictat_dc*period) - 1)
let ctat_c = 100*((q_one_c - op1.iptat_dc*period)/(-op1.ictat_dc*period) - 1)
let ptat_a = 100*((q_zero_a + op1.ictat_dc*period)/(op1.iptat_dc*period) - 1)
let ptat_b = 100*((q_zero_b + op1.ictat_dc*period)/(op1.iptat_dc*period) - 1)
echo "ctat_charge_error_pct = $&ctat_a"
echo "ctat_charge_error_pct = $&ctat_b"
echo "ctat_charge_error_pct = $&ctat_c"
echo "ptat_charge_error_pct = $&ptat_a"
echo "ptat_charge_error_pct = $&ptat_b"

* First-integrator swing and summing-node disturbance
meas tran v1_max max v(v1) from=6u to=13u
meas tran v1_min min v(v1) from=6u to=13u
let sum_error = v(sum) - v(vcm)
meas tran sum_dev_max max sum_error from=6u to=13u
meas tran sum_dev_min min sum_error from=6u to=13u
let sum_dev_mv = 1e3*max(abs(sum_dev_max), abs(sum_dev_min))
echo "v1_min_v = $&v1_min"
echo "v1_max_v = $&v1_max"
echo "sum_deviation_mv = $&sum_dev_mv"

* Supply currents while the bit changes every period
meas tran steer_current avg vcell_steer#branch from=6.5u to=12.5u
meas tran dump_current avg vcell_dump#branch from=6.5u to=12.5u
let steer_na = steer_current*1e9
let dump_ua = dump_current*1e6
echo "steer_idd_na = $&steer_na"
echo "dumper_idd_ua = $&dump_ua"
rusage totiter accept time
.endc
.end
