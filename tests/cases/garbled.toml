# Case: broken TOML syntax
name = "lpf5"
kit = "sky130A"

[filter
order = 5 5
ripple_db = 1.0
edge_hz = 2.5e6
stopband_ratio = 1.5
attenuation_db = 40.0
resistance_ohm = 20e3
gm_s = 50e-6

# The design edge sits cutoff_error above edge_hz. Within that cutoff error the rounded ideal
# ladder must keep ripple_db and attenuation_db below. They hold back 0.42 dB of the 1.5 dB
# ripple row for phase error (0.15), output resistance (0.17) and mismatch (0.1), and 1 dB of
# the 40 dB attenuation row for capacitor mismatch and finite Q at the transmission zeros.
[tolerance]
cutoff_error = 0.03
ripple_db = 1.08
attenuation_db = 41.0
