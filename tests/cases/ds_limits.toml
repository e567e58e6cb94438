# Corners for the datasheet tests
[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27
params = { vdd_logic = 1.8 }

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20
res = "high"
cap = "high"
params = { vdd_logic = 1.6 }
