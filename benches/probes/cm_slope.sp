* gm_ota gm at one input common mode, the second calculation of the ota bench's common-mode slope
* Run once for each dcm (V, the inputs' common mode against vcm) with vt at the ota bench's tuned
* vtune: signoff sim signoff/probes.toml cm_slope --corner tt --at vt=V,dcm=-0.01,0.01
* Unlike the ota bench, the outputs are held at vcm by sources (no CMFB settling through
* capacitors) and each common mode is its own operating point and AC run.
.param vt = 0.9
.param dcm = 0
xb vtn vtn vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd 0 gm_bias
vdd vdd 0 {vdd}
vtune vtn 0 {vt}

xa ip in op on vc1 vc2 vcm vbnc vbpc vdda 0 gm_ota
vdda vdda 0 {vdd}
eip ip xp vcm 0 1
vip xp 0 dc {dcm} ac 0.5
ein in xn vcm 0 1
vin xn 0 dc {dcm} ac 0.5 180
eop opx 0 vcm 0 1
vop op opx 0
eon onx 0 vcm 0 1
von on onx 0

.control
set num_threads=1
op
let cm_in_mv = ((v(ip) + v(in)) / 2 - v(vcm)) * 1000
echo "cm_in_mv = $&cm_in_mv"
ac lin 1 1e4 1e4
let gm_us = real((i(vop) - i(von)) / 2) * 1e6
echo "gm_us = $&gm_us"
* the same gm as parts per million from 50 uS, for the digits that echo drops
let gm_ppm = (gm_us / 50 - 1) * 1e6
echo "gm_ppm = $&gm_ppm"
.endc
.end
