* stand-in gm_ota and gm_bias for the ota bench's own search
* gm rises linearly from gm_floor at vtune = -0.3 V by gm_top at 2.1 V; dip_depth plants a dip at
* 1.05 V and mode_step moves the output common mode above 1.5 V.
.param gm_top = 100e-6
.param gm_floor = 0
.param dip_depth = 0
.param mode_step = 0
.model standin_n nmos level=1

.subckt gm_ota inp inn outp outn vtune vcm vbn vbnc vbpc vdd vss
bgm outn outp i = (gm_floor + gm_top * (v(vtune) + 0.3) / 2.4 - dip_depth * exp(-((v(vtune) - 1.05) / 0.03) ^ 2)) * (v(inp) - v(inn))
rout outp outn 20meg
* common mode: each output tied to vcm, shifted by mode_step above vtune = 1.5 V
bshift shift vss v = mode_step * (v(vtune) > 1.5 ? 1 : 0)
ecm cm vss vol = v(vcm) + v(shift)
rcmp outp cm 1meg
rcmn outn cm 1meg
* one transistor for the saturation tables
mstandin vdd vdd vss vss standin_n w=1u l=1u
idd vdd vss 20u
.ends gm_ota

.subckt gm_bias vbn vbnc vbpc vcm vdd vss
vvcm vcm vss 1.0
rbn vbn vss 1meg
rbnc vbnc vss 1meg
rbpc vbpc vss 1meg
.ends gm_bias
