# Small limits for the record tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "band"
figure = "osc.f_ghz"
min = 2.4
max = 2.4835
unit = "GHz"
about = "frequency in the band"
corners = ["tt"]
reason = "typical only"
at = {mode = 1}

[[spec]]
name = "startup"
figure = "startup.t90_ns"
max = 300
unit = "ns"
about = "time to 90% amplitude"
corners = ["hot"]
reason = "the slow corner"
at = {mode = 0}
samples = 3

[[spec]]
name = "model"
figure = "osc.model_pct"
max = 1
unit = "%"
about = "model against transistors"
