Husotherm whole report, 562 cycles

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the report lands at edge 562
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Loosen reltol to 1e-3 and hold the step to 50 ns, which halves the CPU time
* A longer step limit stops the run with 'timestep too small' just after a comparator
* decision. doc/failures.md compares the decoded codes with runs at reltol 1e-4 and 10 ns.
.control
set num_threads=1
option reltol=1e-3
save v(bit) v(enable) v(ready) i(vvdda)
tran 10n 566u 0 50n

* Mean vdda current over the conversion bits, edges 60 to 560
meas tran vdda_mean avg i(vvdda) from=62.5u to=562.5u
let vdda_micro = -vdda_mean / 1u
echo "vdda_ua = $&vdda_micro"
rusage totiter accept time
.endc
.end
