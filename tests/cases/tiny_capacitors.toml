# Case: a 10 MOhm ladder, whose smallest capacitor is below two of the smallest MIM units
name = "lpf5"
kit = "sky130A"

[filter]
order = 5
ripple_db = 1.0
edge_hz = 2.5e6
stopband_ratio = 1.5
attenuation_db = 40.0
resistance_ohm = 10e6
gm_s = 1e-7

[tolerance]
cutoff_error = 0.03
ripple_db = 1.08
attenuation_db = 41.0

