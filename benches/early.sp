Husotherm early result, 256 conversion bits

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the early result lands at edge 306
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Hold the time step to 10 ns, because npn13G2 stops the run with 'timestep too small'
* just after a comparator decision when ngspice takes longer steps. Looser tolerances moved
* the decoded code by more than 3 codes (doc/failures.md).
.control
set num_threads=1
save v(bit) v(enable) v(ready)
tran 10n 310u
rusage totiter accept time
.endc
.end
