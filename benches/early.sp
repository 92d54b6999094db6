Husotherm early result, 256 conversion bits

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the early result lands at edge 306
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Loosen reltol to 1e-3 and hold the step to 50 ns, which halves the CPU time
* A longer step limit stops the run with 'timestep too small' just after a comparator
* decision. doc/failures.md compares the decoded codes with runs at reltol 1e-4 and 10 ns.
.control
set num_threads=1
option reltol=1e-3
save v(bit) v(enable) v(ready)
tran 10n 310u 0 50n
rusage totiter accept time
.endc
.end
