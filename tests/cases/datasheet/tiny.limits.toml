# Tiny specification for the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.97
temp = -20

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.63
temp = 110

[[spec]]
name = "supply_current"
about = "Active supply current (transistors)"
figure = "report.vdda_ua"
max = 10
unit = "uA"

[[spec]]
name = "phase_margin"
about = "Mirror-loop phase margin (transistors)"
figure = "loop.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "untrimmed_error"
about = "Untrimmed decoded error (transistors)"
figure = "early.error_c"
min = -5
max = 5
unit = "C"

[[spec]]
name = "trimmed_inaccuracy"
figure = "model.trimmed_error_c"
max = 2
unit = "C"

[[spec]]
name = "mismatch_trimmed_hot"
figure = "mismatch.trim_hot_c"
min = -2
max = 2
unit = "C"
samples = 20
statistic = "3sigma"
