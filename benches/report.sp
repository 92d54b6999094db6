Husotherm whole report, 562 cycles

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the report lands at edge 562
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Hold the time step to 10 ns, because npn13G2 stops the run with 'timestep too small'
* just after a comparator decision when ngspice takes longer steps. Looser tolerances moved
* the decoded code by more than 3 codes (doc/failures.md).
.control
set num_threads=1
save v(bit) v(enable) v(ready) i(vvdda)
tran 10n 566u

* Mean vdda current over the conversion bits, edges 60 to 560
meas tran vdda_mean avg i(vvdda) from=62.5u to=562.5u
let vdda_micro = -vdda_mean / 1u
echo "vdda_ua = $&vdda_micro"
rusage totiter accept time
.endc
.end
