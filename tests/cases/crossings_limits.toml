[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 4.1
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "duty_cycle_min"
figure = "buffer.duty_pct"
min = 48
unit = "%"
samples = 20

[[spec]]
name = "duty_cycle_max"
figure = "buffer.duty_pct"
max = 52
unit = "%"
samples = 20
