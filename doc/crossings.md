# Crossings

Each block's shortest bench was run once by `make crossings` (scripts/crossings.py) at the
corners where the specification's ranges cross. Every figure comes from the schematic.
The file is generated; rerun the target rather than edit it.

| Bench | Corner | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|
| startup | fast_hot_low | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 25.669 | us | met on the schematic |
| startup | slow_cold_high | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 156 | us | missed on the schematic |
| startup | slow_mos_fast_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 31.941 | us | met on the schematic |
| startup | fast_mos_slow_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 41.036 | us | met on the schematic |
| loop | fast_hot_low | Mirror-loop phase margin (transistors) | at least 50 |  | deg | not measured |
| loop | slow_cold_high | Mirror-loop phase margin (transistors) | at least 50 | 69.084 | deg | met on the schematic |
| loop | slow_mos_fast_passives | Mirror-loop phase margin (transistors) | at least 50 | 64.936 | deg | met on the schematic |
| loop | fast_mos_slow_passives | Mirror-loop phase margin (transistors) | at least 50 |  | deg | not measured |
| ctat | fast_hot_low | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 |  | deg | not measured |
| ctat | slow_cold_high | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 62.828 | deg | met on the schematic |
| ctat | slow_mos_fast_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 58.742 | deg | met on the schematic |
| ctat | fast_mos_slow_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 |  | deg | not measured |
| ota1 | fast_hot_low | First integrator amplifier loop phase margin (transistors) | at least 50 | 74.191 | deg | met on the schematic |
| ota1 | slow_cold_high | First integrator amplifier loop phase margin (transistors) | at least 50 | 59.161 | deg | met on the schematic |
| ota1 | slow_mos_fast_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 36.37 | deg | missed on the schematic |
| ota1 | fast_mos_slow_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 58.234 | deg | met on the schematic |
| ota2 | fast_hot_low | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 88.763 | deg | met on the schematic |
| ota2 | slow_cold_high | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 92.952 | deg | met on the schematic |
| ota2 | slow_mos_fast_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 88.369 | deg | met on the schematic |
| ota2 | fast_mos_slow_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 93.36 | deg | met on the schematic |
| dumper | fast_hot_low | Dump-node follower loop phase margin (transistors) | at least 50 | 77.243 | deg | met on the schematic |
| dumper | slow_cold_high | Dump-node follower loop phase margin (transistors) | at least 50 | 79.563 | deg | met on the schematic |
| dumper | slow_mos_fast_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 77.383 | deg | met on the schematic |
| dumper | fast_mos_slow_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 79.449 | deg | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 4.7157 | nA | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 4.7157 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.69 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.69 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.3625 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.3625 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 6.8011 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 6.8011 | nA | met on the schematic |

6 of 28 runs or rows failed or missed their limit.
