# Test configuration of the datasheet table, with an include

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "pg_rise"
figure = "pg_dc.vth_rise_v"
min = 0.83
max = 1.07
unit = "V"
about = "Power-good rising threshold over corners and mismatch, schematic"
