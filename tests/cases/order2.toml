# Case: an even order, which a ladder with equal terminations cannot build
name = "lpf5"
kit = "sky130A"

[filter]
order = 2
ripple_db = 1.0
edge_hz = 2.5e6
stopband_ratio = 1.5
attenuation_db = 40.0
resistance_ohm = 20e3
gm_s = 50e-6

[tolerance]
cutoff_error = 0.03
ripple_db = 1.08
attenuation_db = 41.0

