# Case: a 3rd-order elliptic low-pass asked for 60 dB, which it cannot reach
name = "ladder3"
kit = "sky130A"

[filter]
order = 3
ripple_db = 0.5
edge_hz = 1.0e6
stopband_ratio = 2.0
attenuation_db = 60.0
resistance_ohm = 20e3
gm_s = 50e-6

[tolerance]
cutoff_error = 0.03
ripple_db = 0.6
attenuation_db = 25.0
