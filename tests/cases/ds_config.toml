# Rows for the datasheet tests
[[spec]]
name = "gain"
figure = "read.gain"
min = 0.85
max = 1.15
unit = "V/V"

[[spec]]
name = "inl"
figure = "read.inl_pct"
max = 1.0
unit = "%FS"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 200
unit = "ns"

[[spec]]
name = "read_noise"
figure = "noise.input_uv"
max = 300
unit = "uV"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 4.4
unit = "mW"

[[spec]]
name = "dark_integration"
figure = "leak.max_lines"
min = 33
unit = "lines"
