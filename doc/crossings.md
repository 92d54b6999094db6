# Crossings

Each block's shortest bench was run once by `make crossings` (scripts/crossings.py) at the
corners where the specification's ranges cross. Every figure comes from the extracted fe_core
with every other cell as its schematic; the status column is signoff's, which says 'on the
schematic' while any cell of the bench is a schematic.
The file is generated; rerun the target rather than edit it.

| Bench | Corner | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|
| startup | fast_hot_low | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 28.484 | us | met on the schematic |
| startup | fast_hot_low | Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) | at most 50 | 24.694 | us | met on the schematic |
| startup | slow_cold_high | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 36.391 | us | met on the schematic |
| startup | slow_cold_high | Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) | at most 50 | 36.391 | us | met on the schematic |
| startup | slow_mos_fast_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 28.696 | us | met on the schematic |
| startup | slow_mos_fast_passives | Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) | at most 50 | 25.47 | us | met on the schematic |
| startup | fast_mos_slow_passives | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 35.817 | us | met on the schematic |
| startup | fast_mos_slow_passives | Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) | at most 50 | 35.817 | us | met on the schematic |
| startup | fast_mos_slow_passives_cold | Enable to PTAT current within 0.1 % of its final value (transistors) | at most 50 | 36.106 | us | met on the schematic |
| startup | fast_mos_slow_passives_cold | Enable to PTAT current within 0.1 % of its final value, slow and cold at 3.63 V (transistors) | at most 50 | 36.106 | us | met on the schematic |
| recovery | fast_hot_low | PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) | at most 50 | 35.422 | us | met on the schematic |
| recovery | slow_cold_high | PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) | at most 50 | 105.27 | us | missed on the schematic |
| recovery | slow_mos_fast_passives | PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) | at most 50 | 85.791 | us | missed on the schematic |
| recovery | fast_mos_slow_passives | PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) | at most 50 | 64.879 | us | missed on the schematic |
| recovery | fast_mos_slow_passives_cold | PTAT current back within 0.1 % after a 1 us kick on vgn or vbp, through the re-armed start-up (transistors) | at most 50 |  | us | not measured |
| loop | fast_hot_low | Mirror-loop phase margin (transistors) | at least 50 | 64.43 | deg | met on the schematic |
| loop | fast_hot_low | Mirror-loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 64.43 | deg | met on the schematic |
| loop | slow_cold_high | Mirror-loop phase margin (transistors) | at least 50 | 74.773 | deg | met on the schematic |
| loop | slow_cold_high | Mirror-loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 74.266 | deg | met on the schematic |
| loop | slow_mos_fast_passives | Mirror-loop phase margin (transistors) | at least 50 | 63.488 | deg | met on the schematic |
| loop | slow_mos_fast_passives | Mirror-loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 63.488 | deg | met on the schematic |
| loop | fast_mos_slow_passives | Mirror-loop phase margin (transistors) | at least 50 | 73.843 | deg | met on the schematic |
| loop | fast_mos_slow_passives | Mirror-loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 73.495 | deg | met on the schematic |
| loop | fast_mos_slow_passives_cold | Mirror-loop phase margin (transistors) | at least 50 | 76.044 | deg | met on the schematic |
| loop | fast_mos_slow_passives_cold | Mirror-loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 75.656 | deg | met on the schematic |
| ctat | fast_hot_low | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 60.515 | deg | met on the schematic |
| ctat | fast_hot_low | CTAT source loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 60.515 | deg | met on the schematic |
| ctat | slow_cold_high | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 62.636 | deg | met on the schematic |
| ctat | slow_cold_high | CTAT source loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 62.563 | deg | met on the schematic |
| ctat | slow_mos_fast_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 58.518 | deg | met on the schematic |
| ctat | slow_mos_fast_passives | CTAT source loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 58.518 | deg | met on the schematic |
| ctat | fast_mos_slow_passives | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 65.022 | deg | met on the schematic |
| ctat | fast_mos_slow_passives | CTAT source loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 64.961 | deg | met on the schematic |
| ctat | fast_mos_slow_passives_cold | CTAT source loop phase margin, VBE forced across R_CTAT (transistors) | at least 50 | 63.763 | deg | met on the schematic |
| ctat | fast_mos_slow_passives_cold | CTAT source loop phase margin, fast and hot at 2.97 V (transistors) | at least 50 | 63.689 | deg | met on the schematic |
| ota1 | fast_hot_low | First integrator amplifier loop phase margin (transistors) | at least 50 | 88.703 | deg | met on the schematic |
| ota1 | slow_cold_high | First integrator amplifier loop phase margin (transistors) | at least 50 | 78.95 | deg | met on the schematic |
| ota1 | slow_mos_fast_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 62.023 | deg | met on the schematic |
| ota1 | fast_mos_slow_passives | First integrator amplifier loop phase margin (transistors) | at least 50 | 76.133 | deg | met on the schematic |
| ota1 | fast_mos_slow_passives_cold | First integrator amplifier loop phase margin (transistors) | at least 50 | 73.909 | deg | met on the schematic |
| ota2 | fast_hot_low | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 89.001 | deg | met on the schematic |
| ota2 | slow_cold_high | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 93.361 | deg | met on the schematic |
| ota2 | slow_mos_fast_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 88.575 | deg | met on the schematic |
| ota2 | fast_mos_slow_passives | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 93.795 | deg | met on the schematic |
| ota2 | fast_mos_slow_passives_cold | Second integrator amplifier loop phase margin, charge-transfer phase (transistors) | at least 50 | 93.618 | deg | met on the schematic |
| dumper | fast_hot_low | Dump-node follower loop phase margin (transistors) | at least 50 | 77.243 | deg | met on the schematic |
| dumper | slow_cold_high | Dump-node follower loop phase margin (transistors) | at least 50 | 79.563 | deg | met on the schematic |
| dumper | slow_mos_fast_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 77.383 | deg | met on the schematic |
| dumper | fast_mos_slow_passives | Dump-node follower loop phase margin (transistors) | at least 50 | 79.449 | deg | met on the schematic |
| dumper | fast_mos_slow_passives_cold | Dump-node follower loop phase margin (transistors) | at least 50 | 79.353 | deg | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 4.7393 | nA | met on the schematic |
| powerdown | fast_hot_low | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 4.7393 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.7582 | nA | met on the schematic |
| powerdown | slow_cold_high | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.7582 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 1.4599 | nA | met on the schematic |
| powerdown | slow_mos_fast_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 1.4599 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 6.6755 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 6.6755 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives_cold | Power-down analog supply current, 110 C, fast corner (transistors) | at most 100 | 2.0599 | nA | met on the schematic |
| powerdown | fast_mos_slow_passives_cold | Power-down analog supply current at every corner, clock running (transistors) | at most 100 | 2.0599 | nA | met on the schematic |

4 of 40 runs or rows failed or missed their limit.
