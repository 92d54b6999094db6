# Crossings

Each block's shortest bench was run once by `make crossings` (scripts/crossings.py) at the
corners where the specification's ranges cross. Every figure comes from the extracted fe_core
with every other cell as its schematic; the status column is signoff's, which says 'on the
schematic' while any cell of the bench is a schematic.
The file is generated; rerun the target rather than edit it.

| Bench | Corner | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|
| startup | fast_hot_low | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 27.582 | us | met on the schematic |
| startup | slow_cold_high | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 40.531 | us | met on the schematic |
| startup | slow_mos_fast_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 31.179 | us | met on the schematic |
| startup | fast_mos_slow_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 36.188 | us | met on the schematic |
| loop | fast_hot_low | Mirror-loop phase margin (transistors) | at least 50 | 58.908 | deg | met on the schematic |
| loop | slow_cold_high | Mirror-loop phase margin (transistors) | at least 50 | 62.814 | deg | met on the schematic |
| loop | slow_mos_fast_passives | Mirror-loop phase margin (transistors) | at least 50 | 57.335 | deg | met on the schematic |
| loop | fast_mos_slow_passives | Mirror-loop phase margin (transistors) | at least 50 | 63.82 | deg | met on the schematic |
| ctat | fast_hot_low | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 60.702 | deg | met on the schematic |
| ctat | slow_cold_high | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 62.744 | deg | met on the schematic |
| ctat | slow_mos_fast_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 58.658 | deg | met on the schematic |
| ctat | fast_mos_slow_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 65.162 | deg | met on the schematic |
| ota1 | fast_hot_low | First integrator amplifier loop phase margin (transistors) | at least 50 | 90.922 | deg | met on the schematic |
| ota1 | slow_cold_high | First integrator amplifier loop phase margin (transistors) | at least 50 | 84.952 | deg | met on the schematic |
| ota1 | slow_mos_fast_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 62.502 | deg | met on the schematic |
| ota1 | fast_mos_slow_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 88.301 | deg | met on the schematic |
| ota2 | fast_hot_low | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 88.763 | deg | met on the schematic |
| ota2 | slow_cold_high | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 92.952 | deg | met on the schematic |
| ota2 | slow_mos_fast_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 88.369 | deg | met on the schematic |
| ota2 | fast_mos_slow_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 93.36 | deg | met on the schematic |
| dumper | fast_hot_low | Dump-node follower loop phase margin (transistors) | at least 50 | 77.243 | deg | met on the schematic |
| dumper | slow_cold_high | Dump-node follower loop phase margin (transistors) | at least 50 | 79.563 | deg | met on the schematic |
| dumper | slow_mos_fast_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 77.383 | deg | met on the schematic |
| dumper | fast_mos_slow_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 79.449 | deg | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 4.5935 | nA | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 4.5935 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.7156 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.7156 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.4242 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.4242 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 6.4146 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 6.4146 | nA | met on the schematic |

0 of 28 runs or rows failed or missed their limit.
