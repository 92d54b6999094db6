# Husotherm thermal sensor

Husotherm measures the die temperature of an IHP SG13G2 chip and reports it to a DVFS
controller. You request a reading with one pulse on start, and 562 microseconds later the
logic delivers a 14-bit temperature in steps of 1/64 C, after an early result at 306
microseconds. Between requests the analog part is powered down, so a reading every
millisecond costs about 5.4 uA of analog supply current on average at 27 C and the typical
process (CI run of 8d2ffb4, transistors, extracted fe_core). The range is -20 to 110 C, and one reading at 27 C trims the offset.

## Operation

Two groups of npn13G2 diodes with an 8:1 emitter-area ratio carry equal currents from a
self-biased current-voltage mirror. Their difference of base-emitter voltage, dVBE, lies
across R_PTAT and sets a current proportional to absolute temperature, I_PTAT. A third
diode group and an amplifier force VBE across R_CTAT, which gives a current that falls with
temperature, I_CTAT. Both currents come out of cascoded sources and flow all the time. Each
clock period the modulator steers one of them into the first integrator and the other into a
dump node at the same potential, so a second-order loop makes the fraction of bit-1 periods

    mu = I_PTAT / (I_PTAT + I_CTAT)

The logic weighs the bits with a sinc2 window and converts the weighted mean to temperature:

    T = A mu - B + trim,    A = 649.906 C,  B = 264.859 C

A and B come from the model at the typical corner, with R_CTAT at 70 units of R_PTAT's unit
resistor (R_CTAT / R_PTAT = 8.75). mu runs from about 0.38 at -20 C to 0.58 at 110 C. The
logic computes T in integers (temp = (mu x 41594 + 2^15) / 2^16 - 16951 + trim, in 1/64 C)
and saturates it to 14 bits.

The analog part runs from vdda and the logic from vddd. Level shifters in the analog macro
carry enable and the gated clock up to vdda and the bit down to vddd, so the logic sees only
vddd signals.

## Supplies

| Supply | Nominal | Range | Used by |
|---|---|---|---|
| vdda | 3.3 V | 2.97 to 3.63 V | front end, modulator, shifters (sg13_hv devices) |
| vddd | 1.2 V | 1.08 to 1.32 V | logic, low side of the shifters |
| vss | 0 V | | both |

Bring vddd up no later than vdda and keep it up while vdda is up. Raise start only after vdda has
settled within 2.97 to 3.63 V. A request raised while vdda is still rising fails: the front end
can stay starved or settle in its high-current state for that whole request, and its result
is wrong. With vddd off the shifters have no defined input, and the analog part can start and
draw far more than its power-down current.

The currents come from the CI run of 8d2ffb4 (transistors, extracted fe_core).

| Current | Figure | Conditions |
|---|---|---|
| vdda, converting | 9.56 uA | whole report, 3.3 V, 27 C, typical (transistors, extracted fe_core) |
| vdda, powered down, clk running and clk_a held low | 1.45 to 6.69 nA | all three corners, 6.69 nA at fast_hot (transistors, extracted fe_core) |
| vdda, one request a millisecond | about 5.4 uA | 562 us converting and 438 us powered down, from the two lines above |

## Ports

The analog macro husotherm_analog has six ports.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| vdda | supply | | 3.3 V analog supply |
| vddd | supply | | 1.2 V logic supply, for the shifters |
| vss | supply | | ground |
| enable | in | vddd | analog enable from the logic, high while converting |
| clk_a | in | vddd | gated 1 MHz clock from the logic |
| bit | out | vddd | modulator bit to the logic's bitstream input |

The logic husotherm_digital connects to enable, clk_a and bit and gives the controller these
ports.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 1 MHz clock, vddd domain |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | request, ignored while busy |
| bitstream | in | 1 | modulator bit from the analog macro |
| trim | in | 12 | signed offset trim, 1/64 C a step |
| enable | out | 1 | analog enable |
| clk_a | out | 1 | gated analog clock |
| busy | out | 1 | high from edge 0 to edge 562 |
| temp | out | 14 | signed temperature, 1/64 C a step, saturated |
| ready | out | 1 | one-cycle pulse when temp updates |
| final | out | 1 | 0 for the early result, 1 for the report |
| invalid | out | 1 | mu outside 0.25 to 0.65 or a constant bitstream, temp forced to full scale |
| mu | out | 17 | weighted bit sum of the last result, 2^16 full scale |

Hold trim steady while busy is high, because the logic adds it when a result is registered.

## Conversion timing

Edge 0 is the rising clock edge that samples start high. Times are given for a 1 MHz clock.

| Event | Edge | Time | What happens |
|---|---|---|---|
| Request | 0 | 0 us | start is sampled high, busy rises |
| Enable | after 0 | 0 us | enable rises and clk_a starts, the front end starts up |
| Settling | 1 to 50 | 1 to 50 us | bits are sampled and discarded while the front end settles (23 to 39 us to 0.1 % in the startup bench, CI run of 8d2ffb4, transistors, extracted fe_core) |
| Conversion | 51 to 562 | 51 to 562 us | 512 bits with sinc2 weights min(n, 512 - n) |
| Early result | 306 | 306 us | ready pulses with final low; temp and mu hold the sum of the first 256 conversion bits, weights min(n, 256 - n) |
| Report | 562 | 562 us | ready pulses with final high; temp and mu hold the 512-bit result |
| Power-down | 562 | 562 us | enable falls, clk_a stops, busy falls |
| Next request | any edge after 562 | | start is accepted again |

temp and mu keep their last value until the next result. The early result has half the
bits of the report and so more quantization and noise. Use it for a quick reading, and the
report for control and for the trim.

If mu lies outside 0.25 to 0.65, or every bit of the window was equal, invalid is set with
ready and temp reads 8191 (+127.98 C), so a dead sensor reads hot.

## Trim

The trim removes the offset of each part with one reading at a known die temperature of
27 C. trim is a signed 12-bit input in steps of 1/64 C, from -2048 to +2047 steps (-32.00 to
+31.98 C). The untrimmed spread is well inside that range. In the CI run of 8d2ffb4
(transistors, extracted fe_core) the untrimmed error of the whole circuit's early result is
-0.55 to +1.22 C over the three corners, and the front-end current ratio of the mismatch
bench's 20 samples spreads by 10.8 C (3 sigma, through A) at each corner.

1. Hold the die at 27 C, with the chip idle so that it does not heat itself.
2. Set trim to 0 and request readings. Take temp of the report (final high) and average
   several reports, because one report carries about 0.022 C rms of noise, more than one step (model
   estimate from .noise, CI run of 8d2ffb4).
3. Compute trim = 1728 - temp, rounded to a whole step, where 1728 is 27 C in steps of 1/64 C.
4. Store trim in the fuses or registers that drive the trim port.

For example, the whole-circuit report at 27 C and the typical corner reads 1723 (26.92 C) with
trim at 0 (CI run of 8d2ffb4, transistors, extracted fe_core). trim = 1728 - 1723 = +5, and
every later reading of that part is 5/64 C higher.

The trim corrects the offset only. What remains over the range is the bow of mu against
temperature and the part of device mismatch that changes with temperature, which the rows
below and the error budget give.

## Performance

Every figure below comes from `signoff run signoff/husotherm.toml` and
`signoff run signoff/fe_core.toml`. The source column says whether a figure is a model
figure, a transistor figure with the extracted fe_core layout in place of its schematic, or a
transistor figure of schematic blocks alone. Rows that are not met stand in signoff/pending
with their reason.

<!-- results: generated by scripts/datasheet.py (make datasheet), do not edit -->

Every figure below comes from one sign-off run of the sensor and of the drawn front-end core, the CI run of 8d2ffb4, clean clone.

| Row | Limit | tt | slow_cold | fast_hot | Status | Source |
|---|---|---|---|---|---|---|
| Active analog supply current, 3.3 V, 27 C, typical (transistors) (`active_current`) | 10 uA max | 9.56 uA |  |  | met | transistors, extracted fe_core |
| Power-down analog supply current, 110 C, fast corner (transistors) (`powerdown_current`) | 100 nA max |  |  | 6.69 nA | met | transistors, extracted fe_core |
| Enable to PTAT current within 0.1 % of its final value (transistors) (`startup_time`) | 50 us max | 31.5 us | 38.9 us | 24.7 us | met | transistors, extracted fe_core |
| Mirror-loop phase margin (transistors) (`mirror_loop_phase_margin`) | 50 deg min | 71.1 deg | 74.3 deg | 64.8 deg | met | transistors, extracted fe_core |
| Untrimmed decoded temperature minus die temperature, 256 cycles after settling (transistors) (`untrimmed_error`) | +-5 C | +0.0938 C | -0.547 C | +1.22 C | met | transistors, extracted fe_core |
| Inaccuracy after one-point trim at 27 C, -20 to 110 C, 3 sigma (model) (`trimmed_inaccuracy`) | 2 C max | 1.68 C | 2.01 C | 1.76 C | not met | model |
| Resolution in a 512-cycle conversion, estimate from .noise (model) (`resolution`) | 0.05 C max | 0.0224 C | 0.0229 C | 0.0218 C | met | model |
| Model minus transistors, decoded temperature at 27 C, typical (`model_agreement`) | +-0.3 C | +0.0781 C |  |  | met | model and transistors |
| Inaccuracy after one-point trim, 3 sigma, stretch (model) (`trimmed_inaccuracy_stretch`) | 1 C max, stretch | 1.68 C | 2.01 C | 1.76 C | not met | model |
| Untrimmed decoded temperature minus die temperature, whole 512-cycle report (transistors) (`report_error`) | +-5 C | -0.0781 C |  |  | met | transistors, extracted fe_core |
| First integrator amplifier loop phase margin (transistors) (`integrator1_phase_margin`) | 50 deg min | 85.7 deg | 82.2 deg | 88.6 deg | met | transistors, schematic |
| Second integrator amplifier loop phase margin, charge-transfer phase (transistors) (`integrator2_phase_margin`) | 50 deg min | 91.4 deg | 93.4 deg | 89 deg | met | transistors, schematic |
| Dump-node follower loop phase margin (transistors) (`dumper_phase_margin`) | 50 deg min | 78.6 deg | 79.5 deg | 77.3 deg | met | transistors, schematic |
| CTAT source loop phase margin, VBE forced across R_CTAT (transistors) (`ctat_source_phase_margin`) | 50 deg min | 62.1 deg | 62.6 deg | 60.6 deg | met | transistors, extracted fe_core |
| Front-end error at 110 C after trim at 27 C, 3 sigma of 20 samples (transistors) (`mismatch_trimmed_hot`) | +-2 C | -1.53 to +1.13 C |  |  | met | transistors, extracted fe_core |
| Front-end error at -20 C after trim at 27 C, 3 sigma of 20 samples (transistors) (`mismatch_trimmed_cold`) | +-2 C | +0.112 to +1.52 C |  |  | met | transistors, extracted fe_core |
| Decimator outputs that differ from the model's expected codes (`logic_mismatches`) | 0 max | 0 |  |  | met | RTL in Icarus |
| Cases compared by the logic bench (`logic_cases`) | 8 min | 15 |  |  | met | RTL in Icarus |
| Outputs unknown after reset (`logic_reset_unknowns`) | 0 max | 0 |  |  | met | RTL in Icarus |
| Detailed-route violations of the decimator (`flow_route_violations`) | 0 max | 0 |  |  | met | routed netlist, OpenROAD |
| Setup slack, slow corner, 5 % derate (`flow_setup_slack_slow`) | 0 ns min | 387 ns |  |  | met | routed netlist, OpenROAD |
| Hold slack, slow corner, 5 % derate (`flow_hold_slack_slow`) | 0 ns min | 1.3 ns |  |  | met | routed netlist, OpenROAD |
| Setup slack, fast corner, 5 % derate (`flow_setup_slack_fast`) | 0 ns min | 394 ns |  |  | met | routed netlist, OpenROAD |
| Hold slack, fast corner, 5 % derate (`flow_hold_slack_fast`) | 0 ns min | 0.25 ns |  |  | met | routed netlist, OpenROAD |
| On-chip variation derate applied in the flow's timing (`flow_derate`) | 5 % min | 5 % |  |  | met | routed netlist, OpenROAD |
| PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) (`loop_recovery`) | 50 us max | 64.8 us | 134 us | 57.5 us | not met | transistors, extracted fe_core |
| Charge of a bit 0 at the summing node minus I_PTAT T, dump node at vcm (transistors) (`ptat_charge_error`) | +-0.1 % | +0.0157 % | +0.0344 % | -0.03 % | met | transistors, extracted fe_core |
| Charge of a bit 1 at the summing node minus I_CTAT T, dump node at vcm (transistors) (`ctat_charge_error`) | +-0.1 % | -0.0131 % | -0.0175 % | +0.0461 % | met | transistors, extracted fe_core |
| Power-down analog supply current at every corner, clock running (transistors) (`powerdown_current_every_corner`) | 100 nA max | 1.77 nA | 1.45 nA | 6.69 nA | met | transistors, extracted fe_core |
| Untrimmed reading at 27 C minus 27 C through the logic's conversion, typical (model) (`untrimmed_typical`) | +-1.5 C | 0 C |  |  | met | model |
| Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) (`startup_time_slow_high_supply`) | 50 us max |  | 36.4 us |  | met | transistors, extracted fe_core |
| Mirror-loop phase margin, fast and hot at 2.97 V (transistors) (`mirror_loop_phase_margin_fast_low_supply`) | 50 deg min |  |  | 64.4 deg | met | transistors, extracted fe_core |
| CTAT source loop phase margin, fast and hot at 2.97 V (transistors) (`ctat_source_phase_margin_fast_low_supply`) | 50 deg min |  |  | 60.5 deg | met | transistors, extracted fe_core |
| Front-end error at 110 C after trim at 27 C, 3 sigma of 20 samples, slow and fast corners (transistors) (`mismatch_trimmed_hot_corners`) | +-2 C |  | -2.44 to +0.18 C | -0.96 to +1.72 C | not met | transistors, extracted fe_core |
| Front-end error at -20 C after trim at 27 C, 3 sigma of 20 samples, slow and fast corners (transistors) (`mismatch_trimmed_cold_corners`) | +-2 C |  | +0.533 to +1.95 C | -0.145 to +1.25 C | met | transistors, extracted fe_core |
| Largest dip of vcm below its value at the start of the conversion, edges 50 to 306 (transistors) (`vcm_dip`) | 10 mV max | 2.15 mV | 1.56 mV | 2.53 mV | met | transistors, extracted fe_core |
| Smallest distance of v1 from the level where OTA1's output stage leaves saturation, either rail, edges 50 to 306 (transistors) (`integrator1_headroom`) | 0.15 V min | 0.726 V | 0.935 V | 0.221 V | met | transistors, extracted fe_core |
| Smallest distance of v2 from the level where OTA2's output stage leaves saturation, either rail, edges 50 to 306 (transistors) (`integrator2_headroom`) | 0.15 V min | 0.76 V | 1.03 V | 0.00234 V | not met | transistors, extracted fe_core |
| Switching vdda current of the shifters, clock generator, comparator and steering drivers, a bit change every period (transistors) (`switching_current`) | 0.8 uA max | 0.674 uA |  |  | met | transistors, schematic |
| Wrong comparator decisions at 2 mV, both directions, after equal and opposite bits (transistors) (`comparator_decisions`) | 0 max | 0 | 0 | 0 | met | transistors, schematic |
| Bits that change within the period after their decision (transistors) (`comparator_bit_hold`) | 0 max | 0 | 0 | 0 | met | transistors, schematic |
| bs not low while disabled, or an evaluation before the first high clock after enable (transistors) (`comparator_reset`) | 0 max | 0 | 0 | 0 | met | transistors, schematic |
| Mirror-loop phase margin with the drawn, extracted fe_core (transistors) (`mirror_loop_phase_margin_drawn`) | 50 deg min | 71.1 deg | 74.3 deg | 64.8 deg | met | transistors, extracted fe_core |

<!-- end of results -->

![mu against temperature](datasheet_mu.png)

![trimmed error against temperature](datasheet_trimmed.png)

## Error budget

The model (doc/model.md) takes its parameters from block simulations at each corner and
gives the error left after the 27 C trim source by source. At the typical corner it reads as
follows (`make budget` on the circuit of 4aaf95f, model, extracted fe_core; its totals equal
the model figures at tt of the CI run of 8d2ffb4). doc/error_budget.md holds every line.

| Source | -20 C | 110 C |
|---|---|---|
| PMOS signal units, 3 sigma | 0.436 C | 0.731 C |
| Q1, 3 sigma | 0.421 C | 0.497 C |
| Q_C, 3 sigma | 0.221 C | 0.492 C |
| N1 and N2, 3 sigma | 0.271 C | 0.471 C |
| Other matched groups, 3 sigma | below 0.18 C each | below 0.18 C each |
| Per-device mismatch, RSS | 0.721 C | 1.141 C |
| Global npn13G2 saturation current, 3 sigma | 0.541 C | 1.209 C |
| Systematic bow | +0.703 C | +0.047 C |
| Total, abs(mean) + 3 sigma, Monte Carlo | 1.633 C | 1.683 C |

The global saturation-current spread of npn13G2 moves VBE on every part alike and survives a
one-point trim, so it sets a floor near 1.2 C at 110 C that no sizing removes. At the slow
corner the bow grows to +1.14 and -0.88 C, and the trimmed row there is 2.010 C against 2 C
(model, CI run of 8d2ffb4).

## Known limits

These rows are not met and stand in signoff/pending, with their best figures:

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Trimmed inaccuracy (model) | 2 C | 2.010 C | slow_cold |
| Trimmed inaccuracy, stretch row (model) | 1 C | 1.683 to 2.010 C | every corner |
| Trimmed front-end error at 110 C, 20 samples (transistors) | +-2 C | -2.44 C | slow_cold |
| v2 headroom to OTA2's output stage (transistors) | 0.15 V | 0.002 V | fast_hot |
| Loop recovery after a 1 us kick on vbp (transistors) | 50 us | 57.5 us | fast_hot, 133.8 us at slow_cold |

The front end also has a second stable state at high current. A request raised while vdda is
still rising can reach it, and nothing in the circuit detects or leaves it before that request
ends.

## Layout

The drawn front-end core (fe_core) holds the diode array, the resistor row and the mirror
devices in common-centroid placement, 273 by 240 um.

![fe_core layout](fe_core_layout.png)
