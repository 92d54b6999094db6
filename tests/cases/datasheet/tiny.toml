# Tiny sensor configuration for the datasheet tests
include = "tests/cases/datasheet/tiny.limits.toml"

[[cell]]
name = "fe_core"
extracted = "build/layout/fe_core_extracted.spice"

[[spec]]
name = "startup_slow_high_supply"
figure = "report.settle_us"
max = 50
unit = "us"
corners = ["slow_cold"]
at = {vdd = 3.63}
reason = "a crossing kept as a row"

[[bench]]
name = "report"
deck = "tests/cases/datasheet/sensor.sp"

[[bench]]
name = "loop"
deck = "tests/cases/datasheet/loop.sp"

[[bench]]
name = "early"
deck = "tests/cases/datasheet/amplifier.sp"

[[bench]]
name = "mismatch"
deck = "tests/cases/datasheet/sensor.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
