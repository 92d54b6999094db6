# Benches that the datasheet cannot name a source for
include = "tests/cases/datasheet/tiny.limits.toml"

[[bench]]
name = "mystery"
command = "true"

[[spec]]
name = "mystery_count"
figure = "mystery.count"
max = 0

[[spec]]
name = "unlisted_count"
figure = "nowhere.count"
max = 0
