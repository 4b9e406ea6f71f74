# Case: a 7th-order elliptic low-pass with 0.25 dB ripple and a stopband ratio of 1.3
name = "ladder7"
kit = "sky130A"

[filter]
order = 7
ripple_db = 0.25
edge_hz = 2.5e6
stopband_ratio = 1.3
attenuation_db = 45.0
resistance_ohm = 20e3
gm_s = 50e-6

[tolerance]
cutoff_error = 0.03
ripple_db = 0.35
attenuation_db = 40.0
