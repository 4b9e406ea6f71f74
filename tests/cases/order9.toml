# Case: a 9th-order elliptic low-pass with 0.1 dB ripple and a stopband ratio of 1.2
name = "ladder9"
kit = "sky130A"

[filter]
order = 9
ripple_db = 0.1
edge_hz = 2.0e6
stopband_ratio = 1.2
attenuation_db = 50.0
resistance_ohm = 20e3
gm_s = 50e-6

[tolerance]
cutoff_error = 0.03
ripple_db = 0.2
attenuation_db = 39.0
