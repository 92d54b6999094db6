Husotherm early result at tight tolerances, for comparison

.include $ROOT/benches/sensor.inc

* Start sampled by the edge at 2.5 us, which is edge 0; the early result lands at edge 306
vstart start_source 0 pwl(0 0 2u 0 2.002u {vddd} 3u {vddd} 3.002u 0)

* Keep the configuration's reltol of 1e-4 and hold the step to 10 ns, as the reference
* against which the early bench's looser settings are judged
.control
set num_threads=1
save v(bit) v(enable) v(ready)
tran 10n 310u
rusage totiter accept time
.endc
.end
