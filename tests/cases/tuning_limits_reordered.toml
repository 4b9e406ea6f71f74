# lpf5 corners and tuning rows with the corners in another order
[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "tune_low"
figure = "tune.vtune_v"
cell = "lpf5"
min = 0.0
max = 1.8
unit = "V"
at = {fc_target = 2.0e6}

[[spec]]
name = "tune_high"
figure = "tune.vtune_v"
cell = "lpf5"
min = 0.0
max = 1.8
unit = "V"
at = {fc_target = 3.0e6}
