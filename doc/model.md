# Sensor model

The model in model/ turns block simulations of one corner into the figures that the
specification judges on the model: the trimmed inaccuracy, the resolution and, with the
transistors beside it, the agreement at 27 C. Every parameter comes from ngspice runs of the
netlist that signoff gives the bench, at the bench's corner, so a change of a device size, a unit
count or a corner reaches the model without an edit.

## Equations

The front end is described by what it is measured to do, not by the ideal formulas.

    I_PTAT = dVBE / R_PTAT        dVBE = V(q1) - V(q8), simulated
    I_CTAT = VBE / R_CTAT         VBE = V(vbe) of Q_C, simulated
    mu_0 = I_PTAT (1 + e_P) / (I_PTAT (1 + e_P) + I_CTAT (1 + e_C))
    mu = mu_0 + q_pair D(mu_0)
    T = A mu - B + trim

R_PTAT and R_CTAT are the effective values dVBE / I_PTAT and VBE / I_CTAT of the same run, so
every offset of the real circuit stays in them. e_P and e_C are the charge errors of a bit 0 and
a bit 1 at the summing node, taken from the charge bench's deck at the corner's own
temperature. Another R_CTAT unit count scales I_CTAT by the ratio of counts and keeps VBE as
simulated (model/equations.py).

q_pair is the charge that a pair of bit transitions (0 to 1 and back) adds at the summing node,
as a fraction of (I_PTAT + I_CTAT) T, from a block transient of the running modulator. D is the
number of rising bit edges per cycle of the model's modulator at that mu, averaged over
+-0.002 of mu, because the bare curve is jagged at every rational mu and the circuit's noise
dithers it. The loop returns the charge of each pair with more of bit 1, so mu rises by
q_pair D. Mismatch draws move mu_0, and the charge of a pair is taken as the same at every
temperature of the range.

The modulator (model/modulator.py) is simulated bit by bit from reset over the 562 cycles of a
report. Its coefficients come from the netlist and the kit's cap_cmim densities at the corner:
C1 from spice/modulator.spice, C_S / C_I2 from sc_int2, and k from the widths of the
comparator's v1 and v2 devices. At tt they give k / (C_S / C_I2) = 1.997, within 0.2 % of the
ratio of 2 that makes the noise transfer (1 - z^-1)^2. The bits go through the decimator's
sinc2 weights and the logic's integer conversion (model/decimator.py), so the model decodes
exactly as the logic does.

## Block runs

The model bench (`python3 -m model.bench`, a command bench) runs these decks in
$SIGNOFF_DIR/model, at most two at a time:

| Run | What it gives |
|---|---|
| rppd_mismatch | sigma of one rppd unit at the drawn size, from 2000 units of the kit's mismatch library |
| start_C, at the corner's own temperature C | the unperturbed operating point of the loaded front end (benches/frontend_loads.inc) |
| segment_E, for E each of -20, 27 and 110 C but the corner's own | operating points and every mismatch step from the corner's temperature to E |
| charge | charge per bit of I_PTAT and I_CTAT through dac_steer, OTA1 and the dumper |
| transition | charge of a pair of bit transitions, from 100 free-running cycles of the front end and the modulator with a meter on the summing node (benches/transition.sp, model/transitions.py) |
| noise_T at -20 C, 27 C and the hot end | .noise of the loaded front end with the CTAT source |

The start run solves the corner's own temperature from the loop bench's operating-point
guesses, with the power-up transient as fallback. The bench refuses that point, and every point
after it, unless I_PTAT exceeds 0.2 uA and d2 sits within 10 mV of V_REF, which rules out the
zero-current state and the high-current one.

Each segment run starts from the node voltages of the start run. For every mismatch step it
solves the corner's temperature and carries the point to E by a DC sweep of the temperature in
steps of at most 3 C, of which every third is kept, so that kept temperatures lie at
most 9 C apart and include 27 C and both ends. Where two segments overlap, the one to 27 C is
kept. The sweep must restart at the corner's temperature and nowhere else, because ngspice
solves the first point of an analysis, and the first point after every wrap of a nested sweep,
from junction guesses, and with slow npn13G2 that fails from about 90 C up even from the exact
node voltages. The segment runs use Newton alone (no gmin or source stepping and no transient),
because source stepping from a missed point can land in the high-current state. A segment that
fails is run again with steps half as long, twice at most. At every corner the segments give 17
temperatures.

A noise run needs its own operating point, which Newton alone finds from the swept node
voltages, and the run is checked for the running state like the sweeps. The hot end of the
noise estimate is the highest kept temperature up to 95 C at which Newton converges, up to three
tries (93.4 C at tt, 84 C at slow_cold), unless the corner itself is hot.

### Mismatch steps

Every matched group of fe_core, fe_bias, fe_ota, fe_startup and ctat_source gets sources on one
of its units, in a copy of the netlist, and a DC sweep switches each source on alone at its 1-sigma
value:

| Device | Source | 1 sigma per unit |
|---|---|---|
| sg13_hv MOS | voltage in series with the gate | threshold: 7 mV um (NMOS), 4.5 mV um (PMOS), over sqrt(W L) |
| sg13_hv MOS | current beside the channel, a fraction of the drain current | current factor 0.5 % um (NMOS), 0.4 % um (PMOS), over sqrt(W L), with the kit's 3 nm width and length draws |
| npn13G2 | current beside the unit, a fraction of its emitter current | 10 % of area per instance |
| rppd | voltage in series, a fraction of the unit's own voltage | measured by rppd_mismatch (0.239 % at 1 um by 52 um) |
| all npn13G2 at once | as the unit source, both signs | global saturation current, 8.7 % (hbt_typ_stat) |

The kit's constants are read from its mismatch and statistical libraries. Units in parallel, or
in one series chain of rppd, share one step, because each carries the same current. The
sweep returns to its first operating point after the last step within 2e-6 of each current,
or the bench fails.

### Monte Carlo

2000 fixed-seed draws give every unit its own normal draw and one global saturation-current
draw, whose effect is taken as a quadratic through its two steps. Each draw's mu at every
temperature goes through the modulator and the logic, and a one-point trim at 27 C in steps of
1/64 C is applied. The trimmed inaccuracy is the largest |mean| + 3 sigma over the
temperatures, so the systematic bow is in it.

The global draw is made only where the corner loads the kit's typical HBT library. The slow and
fast corners load hbt_wcs and hbt_bcs, whose saturation current (vbic_is 0.74 and 1.26) is
already the 3-sigma end of the same 8.7 % spread, so there the draws hold per-device mismatch
about the corner's own point. The bench prints global_spread_drawn, and at such a corner also
trimmed_error_global_twice_c, the figure with the spread drawn once more, for comparison.

## Noise

The noise run's output is a noiseless source that forms the deviation of mu from both output
currents, so their correlation is kept. Its density is integrated from 1 Hz up through
|H(f)|^2 = sinc^2(f T) D_256(f T)^4, the response of a 512-cycle sinc2 conversion of a
continuously integrated input, where D_256 is the 256-cycle box that each sinc stage applies.
ngspice has no periodic noise analysis, so this is an estimate from .noise. Quantization is the
rms of decoded against true mu over a band of 0.004 around the operating mu, added in RSS.

The kit's rppd makes noise in .noise without any flag: each unit shows body thermal noise
and 1/f noise. The bench counts the rppd instances with a non-zero contribution
(rppd_with_noise, 79 of the 79 in the front end at tt).

## Figures at tt

From the model bench at tt in the CI run of 4aaf95f (model, extracted fe_core, the other cells'
schematics), with the logic's conversion of today (R_CTAT 70 units, a = 8.75, A = 649.90 C).
`make budget` gives the same block figures:

| Figure | Value |
|---|---|
| I_PTAT, I_CTAT at 27 C | 512.3 nA, 630.4 nA |
| dVBE at 27 C | 55.04 mV, 2.34 % above (kT/q) ln 8 |
| Charge error of a bit 0, a bit 1 | +0.006 %, -0.006 % |
| Charge of a pair of bit transitions, of (I_PTAT + I_CTAT) T | +0.206 % |
| Trimmed inaccuracy, abs(mean) + 3 sigma, worst at 110 C | 1.68 C |
| at -20 C | 1.63 C |
| Systematic bow after the trim, -20 C and 110 C | +0.70 C, +0.05 C |
| Mismatch alone, 3 sigma, -20 C and 110 C | 0.71 C, 1.14 C |
| Resolution, estimate from .noise, worst (27 C) | 0.022 C rms (flicker 0.019, thermal 0.008, quantization 0.008) |

The source-by-source budget is in the error budget document, which `make budget` writes. The
longer PMOS signal units cut their share at 110 C from 1.09 C to 0.73 C against the circuit
before them (the same bench on that circuit), and Q_C, Q1 and N1/N2 now come close to it.

### Model against the mismatch bench

The mismatch bench draws 20 samples of the same per-device mismatch. In the CI run of 93ce955
(extracted fe_core) its 3 sigma at tt was 1.33 C at 110 C and 0.70 C at -20 C, about means of
-0.21 C and +0.82 C. The 95 % chi-square interval of a 20-sample sigma is 0.76 to 1.46 times the
sample figure, 1.01 to 1.95 C at 110 C and 0.53 to 1.03 C at -20 C. The model's 1.14 C and
0.71 C lie inside both, so no source that the samples draw is missing. On the circuit before the
longer signal units the bench gave 1.39 C and 0.95 C and the model 1.39 C and 0.87 C. The part of
the bench's figure that the third design review could not place comes from the npn13G2 units of
the PTAT pair and of Q_C (Q1 0.49 C, Q8 0.17 C and Q_C 0.49 C at 110 C in the budget of today),
which that review's split did not count.

## Refit of a, A and B

The refit (sensor.refit) evaluates another R_CTAT unit count against the 8 units of R_PTAT by
scaling I_CTAT, and for each count takes the A that makes the largest |mean| + 3 sigma of the
trimmed error smallest, with B set so that the nominal sensor reads 27 C at 27 C. At tt
(`make budget` before the charge of bit transitions was in the model, mismatch and global
spread included), `scripts/fit_conversion.py --model --ctat-units N` gave the table below. With
that charge the fit for 70 units gives 1.68 C (A = 649.90 C); the other counts were not rerun.

| R_CTAT units | a | A (C) | Largest trimmed error (C) |
|---|---|---|---|
| 66 | 8.25 | 652.42 | 2.04 |
| 68 | 8.5 | 650.94 | 1.85 |
| 69 | 8.625 | 650.32 | 1.76 |
| 70 (today) | 8.75 | 649.78 | 1.68 |
| 71 | 8.875 | 650.04 | 1.69 |
| 72 | 9.0 | 650.36 | 1.70 |
| 74 | 9.25 | 651.15 | 1.73 |

The 70 units that fe_core and its layout draw stay the best count. The search favours a bow at
the cold end, where the mismatch is smaller: the nominal error after the trim is +0.72 C at
-20 C and +0.02 C at 110 C.

`make model-conversion` writes rtl/husotherm_conversion.svh from the model results of
`make budget` for the circuit's own R_CTAT count (`--search` also picks the count). The header
of today was written so, with the charge of bit transitions in the model (A = 649.8988 C,
B = 264.8562 C). Without that charge the fit had given A = 649.7822 C and B = 264.3460 C, and the
model read 0.45 C high at 27 C through it.

The row untrimmed_typical holds the model's untrimmed reading at 27 C and tt (the bench's
untrimmed_room_c, 0.00 C with today's header) within the 1.5 C that the plan gives the
untrimmed error at tt. A circuit change that moves mu at 27 C fails it until you rerun
`make budget` and `make model-conversion`. The planted fault ctat_sense_width, which draws the
CTAT amplifier's sense-side input device at half width, reads +13.2 C there (signoff sim model
at tt on a patched copy, extracted fe_core).

## Agreement

The agreement bench (`python3 -m model.agreement`) runs the model's block runs at tt and 27 C
beside a whole 562-cycle report of the extracted core (benches/report.sp, with the logic in
d_cosim), and prints delta_c, the model's decoded temperature of the whole report minus the
transistors', both at trim 0. `--report-log FILE` decodes an existing report log instead, for
development.

In the CI run of 4aaf95f (extracted fe_core, the charge of bit transitions in the model) it gave:

| Figure | Model | Transistors |
|---|---|---|
| Code of the whole report (1/64 C, trim 0) | 1728 | 1723 |
| Decoded temperature at 27 C | 27.000 C | 26.922 C |
| delta_c | +0.08 C | |

Before the transition charge was in the model the same bench gave -0.36 C (CI run of 93ce955).
The failure log gives the cause.

## Corners

The model bench runs at every corner. The figures below come from the CI run of 4aaf95f
(`signoff run signoff/husotherm.toml`, model, extracted fe_core, the other cells'
schematics), with the conversion of today (A = 649.90 C). At slow_cold and fast_hot the global
saturation-current spread is not drawn again (see "Monte Carlo").

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| I_PTAT, I_CTAT at 27 C | 466.0 nA, 578.6 nA | 512.3 nA, 630.4 nA | 568.9 nA, 696.1 nA |
| Charge of a pair of bit transitions | 0.162 % (13 pairs) | 0.206 % (21 pairs) | 0.195 % (24 pairs) |
| Untrimmed reading at 27 C, nominal | -1.52 C | +0.00 C | +0.77 C |
| Trimmed inaccuracy, worst (at 110 C) | 2.010 C | 1.683 C | 1.757 C |
| at -20 C | 1.86 C | 1.63 C | 1.15 C |
| with the global spread drawn again, worst | 2.58 C | | 2.28 C |
| Bow after the trim, -20 C and 110 C | +1.14 C, -0.88 C | +0.70 C, +0.05 C | +0.45 C, +0.61 C |
| Mismatch alone, 3 sigma, -20 C and 110 C | 0.72 C, 1.11 C | 0.71 C, 1.14 C | 0.71 C, 1.14 C |
| Resolution, estimate from .noise, worst (at 27 C) | 0.023 C rms | 0.022 C rms | 0.022 C rms |

At tt and fast_hot the start run takes the power-up transient, 1.5 to 2 minutes of each run.
The hot end of the noise estimate is 84 C at slow_cold, where Newton alone fails at 92.7 C,
93.4 C at tt and 110 C at fast_hot. The trimmed inaccuracy misses the specification's 2 C at
slow_cold by 0.010 C. The mismatch alone is nearly the same at every corner, so the difference
is the bow after the trim, which the process corner tilts. A one-point trim removes an offset,
not a tilt, so the corner's bow stays in the trimmed figure whatever A is chosen at tt.
