# a chip configuration with one project row, for the datasheet's project table
include = "pga.limits.toml"

[[spec]]
name = "hp45"
figure = "hp.hp45_khz"
min = 50
max = 400
unit = "kHz"
about = "High-pass corner at code 45"
