* gm_ota mismatch at a fixed vtune
xbias vtune vtune vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd 0 gm_bias
vdd vdd 0 {vdd}
vtune vtune 0 {vtune}
* the target as a node voltage, read once in the control block
vtarget target 0 {gm_target}
ecm cmb 0 vcm 0 1

* shared input, 1 V differential ac at vcm
eina ina sa vcm 0 1
einb inb sb vcm 0 1
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180

* two cells on the one bias
* Both cells' outputs are held at vcm by sources, not through capacitors. A cell whose outputs
* float at DC integrates its offset current, which rails it in a mismatch sample.
xa ina inb oap oan vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
voap oap cmb 0
voan oan cmb 0
xb ina inb obp obn vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
vobp obp cmb 0
vobn obn cmb 0

* cascade: xc's inputs are xd's outputs, as every filter cell's inputs are another cell's outputs, so xd's
* CMFB offset reaches xc's input common mode. xd's outputs carry a differential load of 1/gm_target, which holds
* their differential mode at unity gain and leaves their common mode to xd's CMFB.
xd ina inb odp odn vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
rload odp odn {1 / gm_target}
xc odp odn ocp ocn vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
vocp ocp cmb 0
vocn ocn cmb 0

* vc1 short to vss
* The resistor is 1e12 ohm while gm is measured, so vc1 is undisturbed, and 1 milliohm for the
* current step.
rshort vc1 short 1e12
vshort short 0 0

.control
set num_threads=1
let target = 0
let gma = 0
let gmb = 0
let gmc = 0
let offset = 0
let failed = 0

op
let const.target = v(target)
let const.offset = ((v(odp) + v(odn)) / 2 - v(vcm)) * 1e3

* gm of each cell at 10 kHz
ac lin 1 1e4 1e4
let const.gma = real((i(voap) - i(voan)) / 2)
let const.gmb = real((i(vobp) - i(vobn)) / 2)
let const.gmc = real((i(vocp) - i(vocn)) / 2 / (v(odp) - v(odn)))

* check the mode: each gm within a factor of 2 of the target
if const.gma < const.target / 2
  let const.failed = 1
end
if const.gma > const.target * 2
  let const.failed = 1
end
if const.gmb < const.target / 2
  let const.failed = 1
end
if const.gmb > const.target * 2
  let const.failed = 1
end
if const.gmc < const.target / 2
  let const.failed = 1
end
if const.gmc > const.target * 2
  let const.failed = 1
end

if const.failed = 0
  let ratio = const.gma / const.gmb
  echo "gm_ratio = $&ratio"
  let cascade = const.gmc / const.gma
  echo "gm_ratio_cascade = $&cascade"
  echo "cascade_cm_offset_mv = $&const.offset"
else
  echo "mismatch: a cell's gm is more than a factor of 2 from gm_target"
end

* unit current
* With vc1 shorted, its diode carries nothing and the port delivers the tail mirror's copy of the
* reference. vtune goes to 0 V so that the converter adds no boost.
alter rshort = 1e-3
alter vtune dc = 0
op
let unit = i(vshort) * 1e6
echo "i_unit_ua = $&unit"
.endc
.end
