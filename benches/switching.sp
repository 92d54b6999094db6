Switching current of the shifters, the clock generator, the comparator and the steering drivers

* Start the latches at a solvable operating point
.option rshunt=1e12

* Supplies, one source per block so that each block's charge is counted apart
vlogic vddd_logic 0 {vddd}
vup_a vdda_up 0 {vdd}
vup_d vddd_up 0 {vddd}
vclock_a vdda_clock 0 {vdd}
vcomp_a vdda_comp 0 {vdd}
vsteer_a vdda_steer 0 {vdd}
vint_a vdda_int 0 {vdd}
vdown_d vddd_down 0 {vddd}

* Clock and enable from the logic through its kit inverter pairs
vclk clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk_d 1k
xclk_in clk_b clk_d vddd_logic 0 sg13g2_inv_1
xclk_out clk_a clk_b vddd_logic 0 sg13g2_inv_2
ven_b en_b_source 0 0
ren_b en_b_source en_b 1k

* References and integrator nodes through their source impedances
bvcm vcm_source 0 v=1.30-2.9m*(temper-27)
rvcm vcm_source vcm 400k
xccm vcm 0 cap_cmim w=40u l=40u m=1
rvcm_sc vcm_source vcm_sc 400k
xccm_sc vcm_sc 0 cap_cmim w=57.7u l=57.7u m=1
rv1 vcm_source v1 10k
rint2 vcm_source int2_n 10k
rsum vcm_source sum 10k
rdump vcm_source dump 10k
xc1 sum v1 cap_cmim w=56.6u l=56.6u m=1

* Alternate the comparator's decision every period, the most edges the bitstream can have
vv2 v2_source 0 pulse(0 1 1.5u 10n 10n 990n 2u)
bv2 v2 0 v=v(vcm_source)+0.1*(2*v(v2_source)-1)

* Currents that the steering switches carry
iptat vdda_steer iptat 0.5u
ictat ictat 0 0.6u

* Blocks under test with their real loads
xup_clock vddd_up vdda_up 0 clk_a ck ck_b level_up
xclock vdda_clock 0 en_b ck ph1 ph1_b ph2 ph2_b latch clockgen
xint2 vdda_int 0 ph1 ph1_b ph2 ph2_b en_b v1 vcm_sc int2_n v2_int sc_int2
rv2_int v2 v2_int 10k
xcomp vdda_comp 0 en_b latch v2 v1 vcm bs bs_b comparator
xsteer vdda_steer 0 bs bs_b en_b iptat ictat sum dump v1 dac_steer
xdown vddd_down 0 bs bit level_down
xbit bit_b bit vddd_logic 0 sg13g2_inv_1

.control
set num_threads=1
save v(ck) v(latch) v(bs) v(bit) i(vup_a) i(vup_d) i(vclock_a) i(vcomp_a) i(vsteer_a) i(vdown_d)
echo "switching: 22 clock periods at 10 ns step limit"
tran 10n 22.5u

* Average each supply over 20 periods
meas tran up_a avg i(vup_a) from=2.5u to=22.5u
meas tran up_d avg i(vup_d) from=2.5u to=22.5u
meas tran clock_a avg i(vclock_a) from=2.5u to=22.5u
meas tran comp_a avg i(vcomp_a) from=2.5u to=22.5u
meas tran steer_a avg i(vsteer_a) from=2.5u to=22.5u
meas tran down_d avg i(vdown_d) from=2.5u to=22.5u

* Count the comparator's decisions as a check that it ran
meas tran bit_rise_s when v(bit)=0.6 rise=10
let bit_rise_us = bit_rise_s * 1e6
echo "bit_rise_us = $&bit_rise_us"
let level_up_vdda_ua = -up_a * 1e6
let level_up_vddd_ua = -up_d * 1e6
let clockgen_vdda_ua = -clock_a * 1e6
let comparator_vdda_ua = -comp_a * 1e6
let steer_vdda_ua = -(steer_a + 0.5u) * 1e6
let level_down_vddd_ua = -down_d * 1e6
let switching_vdda_ua = level_up_vdda_ua + clockgen_vdda_ua + comparator_vdda_ua
let switching_vddd_ua = level_up_vddd_ua + level_down_vddd_ua
let total_vdda_ua = switching_vdda_ua + steer_vdda_ua
echo "level_up_vdda_ua = $&level_up_vdda_ua"
echo "level_up_vddd_ua = $&level_up_vddd_ua"
echo "clockgen_vdda_ua = $&clockgen_vdda_ua"
echo "comparator_vdda_ua = $&comparator_vdda_ua"
echo "steer_vdda_ua = $&steer_vdda_ua"
echo "level_down_vddd_ua = $&level_down_vddd_ua"
echo "switching_vdda_ua = $&switching_vdda_ua"
echo "switching_vddd_ua = $&switching_vddd_ua"
echo "total_vdda_ua = $&total_vdda_ua"
rusage totiter accept time
.endc
.end
