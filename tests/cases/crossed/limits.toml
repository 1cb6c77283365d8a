kind = "models"
kit = "sky130"

[models]
no_liberty = "no Liberty view"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function_typical"
figure = "column.gain"
min = 10
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "gain_1us"
figure = "column.gain"
min = 10
unit = "V/V"

[[spec]]
name = "gain_sigma_1us"
figure = "column.gain"
samples = 30
statistic = "sigma/mean"
max = 0.03

[[spec]]
name = "noise_4us"
figure = "noise.noise_uv"
max = 80
unit = "uV"

[[spec]]
name = "reset_startup"
figure = "startup.settle_ns"
max = 400
unit = "ns"

[[spec]]
name = "reset_loop_phase_margin"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
