include = "tests/cases/crossings_limits.toml"
name = "crossings-case"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "stress"
figure = "vco.stress_v"
max = 1.98
unit = "V"

[[spec]]
name = "fine_step"
figure = "vco.fine_step_mhz"
min = -18
max = -14
unit = "MHz"

[[spec]]
name = "self_oscillation"
figure = "vco.self_osc_ghz"
stretch = true
unit = "GHz"
