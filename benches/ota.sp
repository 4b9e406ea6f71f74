* gm_ota vtune bisection to gm_target
xbias vbn vbnc vbpc vcm vdd 0 gm_bias
xdut inp inn outp outn vtune vcm vbn vbnc vbpc vdd 0 gm_ota
vdd vdd 0 {vdd}
vtune vtune 0 0.9
* the target as a node voltage, read once in the control block
vtarget target 0 {gm_target}

* inputs at vcm with a unit differential test signal
einp inp sp vcm 0 1
einn inn sn vcm 0 1
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180

* outputs free at DC and shorted to vcm above a few hertz
ecm cmb 0 vcm 0 1
cop outp op 1
vop op cmb 0
con outn on 1
von on cmb 0

.control
set num_threads=1
* search state lives in the const plot, which every analysis leaves alone
let target = 0
let vlow = -0.3
let vhigh = 2.1
let vt = 0
let gm = 0
let offset = 0
let failed = 0
let step = 0
let steps = 14

op
let const.target = v(target)

* check the mode and the bracket at both ends of the window
let const.vt = const.vlow
alter vtune dc = $&const.vt
op
let const.offset = abs((v(outp) + v(outn)) / 2 - v(vcm))
if const.offset > 0.05
  let const.failed = 1
end
ac lin 1 1e4 1e4
let const.gm = real((i(vop) - i(von)) / 2)
if const.gm >= const.target
  let const.failed = 1
end
let const.vt = const.vhigh
alter vtune dc = $&const.vt
op
let const.offset = abs((v(outp) + v(outn)) / 2 - v(vcm))
if const.offset > 0.05
  let const.failed = 1
end
ac lin 1 1e4 1e4
let const.gm = real((i(vop) - i(von)) / 2)
if const.gm <= const.target
  let const.failed = 1
end

* bisect in a fixed number of steps, checking the mode at each
while const.step < const.steps
  if const.failed = 0
    let const.vt = (const.vlow + const.vhigh) / 2
    alter vtune dc = $&const.vt
    op
    let const.offset = abs((v(outp) + v(outn)) / 2 - v(vcm))
    if const.offset > 0.05
      let const.failed = 1
    end
    ac lin 1 1e4 1e4
    let const.gm = real((i(vop) - i(von)) / 2)
    if const.gm < const.target
      let const.vlow = const.vt
    else
      let const.vhigh = const.vt
    end
  end
  let const.step = const.step + 1
end

* print figures only for a search that stayed in mode and bracketed its target
if const.failed = 0
  let const.vt = (const.vlow + const.vhigh) / 2
  alter vtune dc = $&const.vt
  ac lin 1 1e4 1e4
  let const.gm = real((i(vop) - i(von)) / 2) * 1e6
  echo "vtune_v = $&const.vt"
  echo "gm_us = $&const.gm"
else
  echo "ota: the search left the operating mode or did not bracket gm_target"
end
.endc
.end
