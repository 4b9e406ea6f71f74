* stand-in gm_ota and gm_bias for the ota bench's own search
* gm rises linearly from gm_floor at vtune = -0.3 V by gm_top at 2.1 V; dip_depth plants a dip at
* 1.05 V and mode_step moves the output common mode above 1.5 V. gm scales with vc1, the tail: gm_bias holds vc1 at 1 and
* vc1g, the gain cells' tail, at gain_tail.
.param gm_top = 100e-6
.param gm_floor = 0
.param dip_depth = 0
.param mode_step = 0
.param pole_time = 0
.param output_resistance = 20meg
.param common_mode_resistance = 1meg
.param tail_current = 1
.param cell_current = 20u
.param cell_current_slope = 0
.param gain_tail = 0
.model standin_n nmos level=1

.subckt gm_ota inp inn outp outn vc1 vc2 vcm vbnc vbpc vdd vss
* input pole
* With the 1 ohm resistor, pole_time is the time constant, 1 / (2 pi fp) for a pole at fp.
ein drive vss inp inn 1
rpole drive slow 1
cpole slow vss {pole_time}

* tanh pair
* A tail current of 1 A keeps the pair linear over every input the bench applies.
bgm outn outp i = tail_current / 2 * tanh(2 * v(vc1) * (gm_floor + gm_top * (v(vc2) + 0.3) / 2.4 - dip_depth * exp(-((v(vc2) - 1.05) / 0.03) ^ 2)) * v(slow) / tail_current)
rout outp outn {output_resistance}

* common mode: each output tied to vcm, shifted by mode_step above vtune = 1.5 V
bshift shift vss v = mode_step * (v(vc2) > 1.5 ? 1 : 0)
ecm cm vss vol = v(vcm) + v(shift)
rcmp outp cm {common_mode_resistance}
rcmn outn cm {common_mode_resistance}

* supply current
* The transistor only fills the saturation tables, and its gate at vss keeps it off.
mstandin vdd vss vss vss standin_n w=1u l=1u
bdd vdd vss i = cell_current + cell_current_slope * v(vc2)
.ends gm_ota

.subckt gm_bias vtune vgain vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd vss
* vc2 follows vtune
evc2 vc2 vss vtune vss 1
evc2g vc2g vss vgain vss 1
vvcm vcm vss 1.0
vvc1 vc1 vss 1
vvc1g vc1g vss {gain_tail}
rbnc vbnc vss 1meg
rbpc vbpc vss 1meg
.ends gm_bias
