* stand-in gm_ota and gm_bias for the mismatch bench
.param gm_value = 50e-6
.param offset_current = 0
.param output_resistance = 20meg
.param common_mode_resistance = 1meg
.param unit_current = 1.5e-6
.param boost_slope = 1e-6

.subckt gm_ota inp inn outp outn vc1 vc2 vcm vbnc vbpc vdd vss skew=0 pole_time=0 imbalance=0 cm_current=0
* input pole
* With the 1 ohm resistor, pole_time is the time constant, 1 / (2 pi fp) for a pole at fp.
ein drive vss inp inn 1
rpole drive slow 1
cpole slow vss {pole_time}

* mode window, 0 once an output leaves vcm by 0.1 V
bwindow window vss v = (abs(v(outp) - v(vcm)) < 0.1 ? 1 : 0) * (abs(v(outn) - v(vcm)) < 0.1 ? 1 : 0)

* linear gm, and a common-mode part of imbalance times it out of both outputs
bgm outn outp i = gm_value * (1 + skew) * v(slow) * v(window)
bcmp vss outp i = imbalance * gm_value * (1 + skew) * v(slow) * v(window)
bcmn vss outn i = imbalance * gm_value * (1 + skew) * v(slow) * v(window)
rout outp outn {output_resistance}

* offset current, out of outp and into outn
ioffset outn outp {offset_current}

* common-mode offset current, into both outputs
icmp vss outp {cm_current}
icmn vss outn {cm_current}

* common mode
rcmp outp vcm {common_mode_resistance}
rcmn outn vcm {common_mode_resistance}
.ends gm_ota

.subckt gm_bias vtune vgain vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd vss
* tail output: the unit current, a boost above vtune = 0.5 V and a diode-like load
bunit vdd vc1 i = unit_current + boost_slope * max(v(vtune) - 0.5, 0)
rdiode vc1 vss 400k

* other biases
vvcm vcm vss 1.0
rvc2 vc2 vss 1meg
rvc2g vc2g vss 1meg
rvc1g vc1g vss 1meg
rbnc vbnc vss 1meg
rbpc vbpc vss 1meg
.ends gm_bias
