# Case: a 1 GHz edge, whose stopband lies beyond the AC sweeps
name = "lpf5"
kit = "sky130A"

[filter]
order = 5
ripple_db = 1.0
edge_hz = 1.0e9
stopband_ratio = 1.5
attenuation_db = 40.0
resistance_ohm = 20e3
gm_s = 50e-6

[tolerance]
cutoff_error = 0.03
ripple_db = 1.08
attenuation_db = 41.0

