# Small configuration for the record tests
include = "small.limits.toml"
name = "small"

[[corner]]
name = "cross"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "cross_cold"
process = "ss"
vdd = 1.98
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "common_mode"
figure = "osc.cm_v"
min = 0.6
max = 0.8
unit = "V"
about = "output common mode"

[[spec]]
name = "release"
figure = "startup.release_pct"
min = -2
max = 2
unit = "%"
about = "tail error at release"
corners = ["hot"]
at = {mode = 0}
samples = 3
