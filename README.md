# Husotherm

Husotherm is an on-die thermal sensor IP for IHP SG13G2. It reports the die temperature to a
DVFS controller every millisecond. Each report takes 562 cycles of a 1 MHz clock: 50 cycles of
settling, which the decimator discards, and 512 conversion cycles. The analog part then powers
down until the next request.

A pair of npn13G2 diode groups with an 8:1 emitter-area ratio sets a PTAT current through rppd
resistors. A loop-biased, symmetrically matched current-voltage mirror biases the pair, so no
amplifier sits in the signal path. A CTAT source forces the VBE of a third diode group across
R_CTAT with its own amplifier and an NMOS follower, whose drain sinks I_CTAT = VBE/R_CTAT. Both
currents are cascoded outputs, steered each bit period between the first integrator's summing
node and a dump node, both held at vcm. A second-order modulator balances the PTAT current
against the CTAT current, and a sinc2 decimator turns the bitstream mean
mu = I_PTAT / (I_PTAT + I_CTAT) into T = A mu - B + trim.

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

Every figure below was simulated by `signoff run signoff/husotherm.toml` in a clean clone of
commit 93ce955 with an empty HOME (`bash .ci/run` on this 8-core machine, 40 minutes in all).
fe_core is its extracted layout in every bench (signoff's extraction of layout/fe_core.tcl);
every other cell is its xschem schematic, which is why signoff calls each row "met on the
schematic". The model's rows are model figures from block runs of the same netlists. The
drawn fe_core is also judged on its own in signoff/fe_core.toml (see below). The logic figures
come from Icarus and the stock flow in the same run.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Active vdda current, whole report (report) | 10 uA max | 9.56 uA | | | met (tt only, as the specification states it) |
| Untrimmed decoded error, early result (early) | +-5 C | +0.55 C | -0.08 C | +1.67 C | met |
| Untrimmed decoded error, whole report (report) | +-5 C | +0.38 C | | | met |
| Power-down vdda current, clock running (powerdown) | 100 nA max | 1.77 nA | 1.45 nA | 6.69 nA | met (the specification's row is fast_hot) |
| Start-up to 0.1 %, cold / repeated request (startup) | 50 us max | 31.3 / 31.5 us | 38.6 / 38.9 us | 24.7 / 23.2 us | met |
| Mirror-loop phase margin (loop) | 50 deg min | 71.1 deg | 74.3 deg | 64.8 deg | met |
| First integrator phase margin, worse bit (ota1) | 50 deg min | 85.7 deg | 82.2 deg | 88.6 deg | met |
| Second integrator phase margin (ota2) | 50 deg min | 91.4 deg | 93.4 deg | 89.0 deg | met |
| Dump-node follower phase margin, worse case (dumper) | 50 deg min | 78.6 deg | 79.5 deg | 77.3 deg | met |
| CTAT source phase margin, drain on sum or dump (ctat) | 50 deg min | 62.1 deg | 62.6 deg | 60.6 deg | met |
| Charge of a bit against I x T, PTAT / CTAT (charge), worst | +-0.1 % | +0.016 / -0.013 % | +0.034 / -0.018 % | -0.030 / +0.046 % | met |
| Loop recovery after a 1 us kick on vgn / vbp (recovery) | 50 us max | 35.6 / 64.8 us | 38.8 / 133.8 us | 28.6 / 57.5 us | missed after the vbp kick, pending |
| Largest vcm dip over the conversion (early) | 10 mV max | 2.15 mV | 1.56 mV | 2.53 mV | met |
| v1 headroom to OTA1's output stage (early) | 0.15 V min | 0.726 V | 0.935 V | 0.221 V | met |
| v2 headroom to OTA2's output stage (early) | 0.15 V min | 0.760 V | 1.025 V | 0.002 V | missed at fast_hot, pending |
| Trimmed front-end error at 110 C, mean -+ 3 sigma of 20 samples (mismatch) | +-2 C | -1.55 / +1.12 C | -2.45 / +0.16 C | -0.98 / +1.70 C | met at tt (the specification's row); missed at slow_cold, pending |
| Trimmed front-end error at -20 C, mean -+ 3 sigma of 20 samples (mismatch) | +-2 C | +0.12 / +1.53 C | +0.54 / +1.96 C | -0.14 / +1.26 C | met |
| Trimmed inaccuracy after a 27 C trim, abs(mean) + 3 sigma (model) | 2 C max | 1.68 C | 2.00 C (2.005) | 1.74 C | met at tt and fast_hot, missed by 0.005 C at slow_cold, pending |
| Stretch: the same, 1 C (model) | 1 C max | 1.68 C | 2.00 C | 1.74 C | missed (a stretch row) |
| Resolution, 512-cycle conversion, estimate from .noise (model) | 0.05 C max | 0.022 C | 0.023 C | 0.022 C | met |
| Model minus transistors at 27 C, whole report (agreement) | +-0.3 C | +0.08 C (CI run of 4aaf95f) | | | met |

The same CI run met the crossing cases kept as rows: start-up in 35.3 and 36.4 us at slow_cold
with vdda 3.63 V, and loop and CTAT phase margins of 64.4 and 60.5 deg at fast_hot with vdda
2.97 V. The early result decoded 1763, -1285 and 7147 codes (1/64 C) at tt, slow_cold and
fast_hot, in 1,302, 1,286 and 1,293 s of CPU (ngspice's own count), against 15 minutes planned.
The report decoded 1752 at tt (final) in 2,217 s of CPU, against 25 minutes planned. The rows not
listed here are in signoff's report of that run (build/signoff/husotherm/report.json). Every
row that is missed or not built stands in signoff/pending with its best figure, and
doc/failures.md gives the cause of every miss. doc/model.md describes the model and its
figures at every corner, and doc/error_budget.md gives its budget source by source at tt
(`make budget`). doc/crossings.md lists the runs of each block's shortest bench at the
crossings of the specification's ranges (`make crossings`, extracted fe_core, on the circuit
of 93ce955): every start-up is met there, and the recovery after the vbp kick misses 50 us at
four of the five.

## Set-up and use

The project needs the EDA tools of this machine on PATH: ngspice 45 with d_cosim, xschem,
Icarus Verilog 13 (the one in /usr/local/bin), Yosys, Magic, KLayout, the OpenROAD flow scripts in $FLOW_HOME,
the IHP SG13G2 kit in $PDK_ROOT, and `signoff`, the sign-off command. Only a run of `signoff`
that ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list, signoff/pending.

On a fresh machine two commands cover everything. Both make the project's own Python
environment in build/venv (numpy, scipy, pytest, matplotlib), so you need only Debian's python3-venv.

```
make report   # one whole 562-cycle report at typical, printing the decoded temperature
make test     # the CI check: build, unit tests, signoff run on every configuration
```

`make report` takes about 35 minutes of CPU and prints the logic's progress once a minute
(the edge of the request that the co-simulated logic has reached), then signoff's figures.

`make test` builds the leaf netlists from the xschem schematics, compiles the logic for the
co-simulation, draws and extracts fe_core, runs the unit tests of the project's scripts, runs
`signoff run` on every configuration in signoff/ and prints signoff/pending. `make conversion`
refits A and B from a front-end temperature sweep at typical without the model, as the first
circuit's conversion was made; the conversion in rtl/husotherm_conversion.svh now comes from
the model (`make model-conversion`). `make crossings` runs each block's shortest
bench at five crossings of the specification's ranges (crossings/husotherm_crossings.toml) and
writes doc/crossings.md, misses included. `make budget` runs the model bench at typical and
writes doc/error_budget.md from it, and `make model-conversion` then refits A and B from the
model into rtl/husotherm_conversion.svh.

`make datasheet RUN_NAME="..."` draws the datasheet's figures from a finished sign-off run and
writes its results table between the two markers in the datasheet. It simulates nothing. It reads
build/signoff/husotherm and build/signoff/fe_core unless you give RUN and FE_CORE_RUN, and
RUN_NAME names that run in the table and on every picture. The layout picture in doc/ is written
by this target too, with the run's name as its title.

## Drawn front-end core

fe_core is drawn by layout/fe_core.tcl in Magic, from IHP PCells that KLayout draws one at a
time and from the kit's npn13G2 cell, all read in unchanged. Unit counts and device sizes are
variables at the top of the script. The layout is 273 x 240 um (65,500 um2), most of its width
set by the row of signal units, each 22.5 um long.

![fe_core layout](doc/fe_core_layout.png)

| Group | Placement |
|---|---|
| Q1, Q8, Q_C | 8 x 10 array: Q1 (2 x 2) at the centre of Q8 (6 x 6), Q_C in two columns beside them, a ring of dummies |
| R_PTAT, R_CTAT | one row of 78 rppd units (8 for R_PTAT, 70 for R_CTAT) (w 1 um, l 52 um), R_PTAT spread symmetrically through R_CTAT, two dummies at each end |
| N1, N2 | four 25 um units each, ABBA ABBA, a dummy at each end, substrate tie rows above and below |
| NC1, NC2 | one row with a dummy at each end |
| P1, P2, P_DAC, P_C | two units each in one row, ABCD DCBA, a dummy at each end |
| cascodes PC1 to PCC | one row above the signal units, in the same NWell, with three NWell tie rows |

Dummies have every terminal on one net (vss, or vdda in the NWell), so LVS drops them. Each
row has metal2 tracks below for sources and drains and above for gates, and each net climbs a
metal3 trunk at the right edge, where every port is labelled.

```
make layout            # build/layout/fe_core.gds and the LVS schematic
make layout-extracted  # the extracted netlist that signoff/fe_core.toml simulates
make layout-png        # build/layout/fe_core_layout.png
```

The LVS schematic is build/spice/fe_core.spice as it stands. fe_core's schematic carries no
estimated wire loads, because the extraction brings its own. The simulated netlist is
signoff's extraction with the shorted dummies dropped, because zero-bias npn13G2 dummies with
self-heating stall the operating point. Its npn13G2 units are named by the net on their base
(Q1-n, Q8-n, QC-n), as in the schematic. signoff/fe_core.toml judges DRC, LVS and the
mirror-loop phase margin with this extraction in benches/loop_drawn.sp, which shares
benches/loop.inc with the sensor's bench. signoff/husotherm.toml gives fe_core its layout
too, so every bench of the sensor simulates the extracted core in place of the schematic.

In the CI run of 93ce955, `signoff run signoff/fe_core.toml` ended SIGNOFF PASS: no DRC
violation, LVS matched 144 devices and 10 ports, 2,381 fF and 82 resistors of extracted wiring,
and mirror-loop phase margins of 71.1, 74.3 and 64.8 deg at tt, slow_cold and fast_hot with the
extracted core, the same figures as the sensor's loop bench, which simulates the same
extraction. Magic's extraction rules in the kit give every gate area its poly-to-substrate
capacitance, so most of the wiring capacitance on vgn lies under N1 and N2.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | frontend, modulator and husotherm_analog as SPICE subcircuits, and the co-simulated logic |
| rtl/ | husotherm_digital in SystemVerilog, the clock gate and the co-simulation wrapper |
| benches/ | ngspice decks and the logic bench script |
| flow/ | the stock OpenROAD flow for the logic |
| scripts/ | conversion fit and sweep, report decoding, trimmed mismatch error, crossing runs, datasheet |
| model/ | the sensor model (block runs, mismatch, noise, modulator, budget, agreement), the decimator reference and the conversion sweep |
| layout/ | the Magic script that draws fe_core, its PCell step and the picture script |
| tests/ | unit tests, Icarus benches and their cases |
| crossings/ | the configuration with the crossing corners |
| doc/ | design review, design failures, crossing runs and the layout picture |
