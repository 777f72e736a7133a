# Crossing corners of a small case for tests/test_crossings.py
include = "rows.toml"

[[corner]]
name = "ss_lowp_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.62
temp = 85
