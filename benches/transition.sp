Charge of each bit transition in the running modulator

.include $ROOT/spice/frontend.spice

* Supplies, front end held running
vvdda vdda 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
xfe vdda 0 en en_b vbp vcm vcm_sc vbe iptat_fe ictat_fe frontend

* Meters on both current outputs and on the summing node
vmeter_ptat iptat_fe iptat dc 0
vmeter_ctat ictat ictat_fe dc 0
vmeter_sum sum_steer sum dc 0

* Modulator as in spice/modulator.spice, written out to meter the summing node
xota1 vdda 0 vbp vcm sum v1 ota_miller
xc1 sum v1 cap_cmim w=56.6u l=56.6u m=1
xsteer vdda 0 bs bs_b reset iptat ictat sum_steer dump v1 dac_steer
xdump vdda 0 vbp vcm dump dump dumper
xint2 vdda 0 ph1 ph1_b ph2 ph2_b reset v1 vcm_sc int2_n v2 sc_int2
xota2 vdda 0 vbp vcm int2_n v2 ota_sc
xclock vdda 0 hold ck ph1 ph1_b ph2 ph2_b latch clockgen
xcomp vdda 0 hold latch v2 v1 vcm bs bs_b comparator
xccm vcm 0 cap_cmim w=40u l=40u m=1
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1

* Clock and bit through the sensor's level shifters, falling clock edge at each whole microsecond
vvddd vddd 0 {vddd}
vclock clock_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 1k
xup vddd vdda 0 clk ck ck_b level_up
xdown vddd 0 bs bit level_down

* Integrators, clock and comparator released at 5.9 us
* The comparator and the clock take their own hold line, because Newton finds no operating
* point with them on the reset node.
vreset reset_source 0 pwl(0 {vdd} 5.9u {vdd} 5.902u 0)
rreset reset_source reset 1k
rhold reset_source hold 1k

* Solve as the whole-circuit decks do, with every node shunted to ground through 1 TOhm
.option rshunt=1e12 klu

* Start from the running state at each corner, OTA2 guessed like OTA1 and the logic at its
* held levels. Without these guesses Newton's first attempt takes an npn13G2 thermal node to NaN.
.include $ROOT/build/guess/charge.inc
.param vcm_guess = {cold ? 1.371 : hot ? 0.957 : 1.222}
.nodeset v(bs)=0 v(bs_b)={vdd} v(xcomp.latch_q)=0 v(xcomp.latch_qb)={vdd}
+ v(xcomp.p)={vdd} v(xcomp.q)={vdd} v(xcomp.on)={vdd} v(xcomp.op)={vdd} v(xcomp.set)=0 v(xcomp.reset)=0
+ v(xsteer.on0)={vdd} v(xsteer.on1)=0 v(xdown.in_b)={vddd} v(bit)=0 v(ck)=0 v(ck_b)={vdd}
+ v(xup.in_b)={vddd} v(xup.node_a)={vdd} v(xup.node_b)=0 v(latch)=0 v(ph1)=0 v(ph1_b)={vdd} v(ph2)={vdd} v(ph2_b)=0
+ v(xclock.ck_n)={vdd} v(xclock.ph1_n)=0 v(xclock.ph2_n)={vdd} v(xclock.armed)=0 v(xclock.armed_b)={vdd}
+ v(v2)={vcm_guess} v(int2_n)={vcm_guess} v(xint2.pa)={vcm_guess} v(xint2.pb)={vcm_guess}
+ v(xota2.tail)={cold ? 2.130 : hot ? 1.481 : 1.886} v(xota2.dn)={cold ? 0.726 : hot ? 0.568 : 0.660}
+ v(xota2.x)={cold ? 0.652 : hot ? 0.496 : 0.590} v(xota2.z)={cold ? 0.652 : hot ? 0.496 : 0.590}

.control
set num_threads=1
set filetype=ascii
save vmeter_sum#branch vmeter_ptat#branch vmeter_ctat#branch v(bs) v(vdda) v(xfe.xcore.rtop) v(xfe.xcore.q8)

* Running state with the integrators reset
op
let ptat_op = v(xfe.xcore.rtop) - v(xfe.xcore.q8)
if ptat_op < 0.02
  echo "Error: the front end sits in its zero-current state"
end
if vmeter_ctat#branch < 0.2e-6
  echo "Error: the CTAT source carries no current"
end

* Free-running modulator, the step held to 10 ns as in the whole-circuit decks
tran 10n 106u 0 10n
write transition.raw vmeter_sum#branch vmeter_ptat#branch vmeter_ctat#branch v(bs) v(vdda)
rusage totiter accept time
.endc
.end
