Front-end mismatch sample, one-point trim at 27 C

.include $ROOT/spice/frontend.spice
.include $ROOT/benches/frontend_loads.inc

* Supply and enable at 1 us
vvdda vdda 0 {vdd}
venable enable_source 0 pwl(0 0 1u 0 1.005u {vdd})
venable_b enable_b_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
renable enable_source en 1k
renable_b enable_b_source en_b 1k
xfront vdda en en_b vbp vcm vbe iptat ictat frontend_loaded

.control
set num_threads=1
save v.xfront.vsum#branch v.xfront.vctat#branch

* Start the front end at each die temperature of one sample
foreach temperature 27 -20 110
  option temp=$temperature
  tran 20n 70u
  meas tran iptat avg v.xfront.vsum#branch from=65u to=70u
  meas tran ictat avg v.xfront.vctat#branch from=65u to=70u
  let iptat_na = iptat / 1n
  let ictat_na = ictat / 1n
  let mu = iptat / (iptat + ictat)
  echo "sample at $temperature C: iptat $&iptat_na nA, ictat $&ictat_na nA, mu $&mu"
  if iptat < 0.2u
    echo "Error: the front end did not start at $temperature C"
  end
  if ictat < 0.2u
    echo "Error: the CTAT source did not start at $temperature C"
  end
  if $temperature = 27
    set mu_room = "$&mu"
  end
  if $temperature = -20
    set mu_cold = "$&mu"
  end
  if $temperature = 110
    set mu_hot = "$&mu"
  end
  destroy all
end

* Bitstream means at the three temperatures, for the trim error
echo "mu_room = $mu_room"
echo "mu_cold = $mu_cold"
echo "mu_hot = $mu_hot"
rusage totiter accept time
.endc
.end
