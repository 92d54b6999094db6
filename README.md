# Husotherm

Husotherm is an on-die thermal sensor IP for IHP SG13G2. It reports the die temperature to a
DVFS controller every millisecond. Each report takes 562 cycles of a 1 MHz clock: 50 cycles of
settling, which the decimator discards, and 512 conversion cycles. The analog part then powers
down until the next request.

A pair of npn13G2 diode groups with an 8:1 emitter-area ratio sets a PTAT current through rppd
resistors. A loop-biased, symmetrically matched current-voltage mirror biases the pair, so no
amplifier sits in the signal path. A second-order modulator balances that PTAT current against
a CTAT current VBE/R_CTAT, and a sinc2 decimator turns the bitstream mean mu into
T = A mu - B + trim.

## Block diagram

```
             vdda (3.3 V)                                   vddd (1.2 V)
   +----------------------------------------------+    +----------------------+
   | frontend                  modulator          |    | husotherm_digital    |
   |  fe_core  Q1/Q8, R_PTAT    OTA1 + C1  (sum)  |    |  sequencer           |
   |           P_DAC --iptat--> dac_steer ---+    |    |  clk_a gate          |
   |  ctat_source --ictat-----> dac_steer    |    |    |  sinc2 decimator     |
   |           Q_C, R_CTAT      dumper (dump)|    |    |  T = A mu - B + trim |
   |  fe_bias  vbp, vcm, V_REF  sc_int2 + OTA2    | bs |                      |
   |  fe_ota   mirror loop      comparator  ------+--->| bitstream (level_down)|
   |  fe_startup                clockgen <--------+----| clk_a, enable        |
   +----------------------------------------------+    +----------------------+
```

## Results

Every figure below comes from the schematic (xschem leaf netlists with estimated wire loads,
no extracted layout), simulated by `signoff run signoff/husotherm.toml` in a clean clone of
commit 30c842c. That run ended SIGNOFF FAIL, because the three misses below were not yet on
signoff/pending; they are listed now. The logic figures come from Icarus and the stock flow
in the same run. No row of the model has been simulated yet.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Active vdda current (report) | 10 uA max | 10.04 uA | | | missed, pending |
| Power-down vdda current (powerdown) | 100 nA max | | | 29.6 uA | missed, pending |
| Start-up to 0.1 %, d2 low / high (startup) | 50 us max | 33.1 / 33.2 us | 45.0 / 45.0 us | 29.7 / 30.6 us | met |
| Mirror-loop phase margin (loop) | 50 deg min | 69.4 deg | 69.6 deg | 67.8 deg | met |
| Untrimmed error, 256 bits after settling (early) | +-5 C | +3.38 C | +3.03 C | +5.72 C | missed at fast_hot, pending |
| Untrimmed error, whole report (report) | +-5 C | +3.38 C | | | met |
| First integrator phase margin, bit 1 / bit 0 (ota1) | 50 deg min | 75.2 / 72.0 deg | 71.6 / 67.3 deg | 78.2 / 79.2 deg | met |
| Second integrator phase margin (ota2) | 50 deg min | 104.4 deg | 104.2 deg | 101.9 deg | met |
| Dumper phase margin, sourcing / sinking (dumper) | 50 deg min | 77.7 / 76.5 deg | 78.8 / 77.7 deg | 76.1 / 74.6 deg | met |
| Logic bench mismatches / cases / unknowns after reset | 0 / 8 min / 0 | 0 / 15 / 0 | | | met |
| Flow: route violations, setup and hold slack slow, fast | 0, 0 ns min | 0; 387.1, 1.29; 394.3, 0.25 ns | | | met, 5 % derate |
| Trimmed inaccuracy, resolution, model agreement, mismatch | | | | | not built, pending |

The early result decodes 1944, -1086 and 7406 codes (1/64 C) at tt, slow_cold and fast_hot,
and the report decodes 1944 at tt (mu = 29280 / 65536). Each early run took about 42 minutes
of CPU and 210,000 timepoints, and the report 78 minutes and 387,000 timepoints, against a
plan of 15 and 25 minutes. doc/failures.md gives the causes of every miss.

## Set-up and use

The project needs the EDA tools of this machine on PATH: ngspice 45 with d_cosim, xschem,
Icarus Verilog 13 (the one in /usr/local/bin), Yosys, the OpenROAD flow scripts in $FLOW_HOME,
the IHP SG13G2 kit in $PDK_ROOT, and `signoff`, the sign-off command. Only a run of `signoff`
that ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending.

On a fresh machine two commands cover everything. Both install the Python packages they use.

```
make report   # one whole 562-cycle report at typical, printing the decoded temperature
make test     # the CI check: build, unit tests, signoff run on every configuration
```

`make test` builds the leaf netlists from the xschem schematics, compiles the logic for the
co-simulation, runs the unit tests of the project's scripts, runs `signoff run` on
signoff/husotherm.toml and prints signoff/pending. `make conversion` refits A and B from a
front-end temperature sweep at typical and rewrites rtl/husotherm_conversion.svh.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | frontend, modulator and husotherm_analog as SPICE subcircuits, and the co-simulated logic |
| rtl/ | husotherm_digital in SystemVerilog, the clock gate and the co-simulation wrapper |
| benches/ | ngspice decks and the logic bench script |
| flow/ | the stock OpenROAD flow for the logic |
| scripts/ | conversion fit, sweep and report decoding |
| model/ | the decimator reference and the conversion sweep it fits |
| tests/ | unit tests, Icarus benches and their cases |
| doc/ | design review and design failures |
