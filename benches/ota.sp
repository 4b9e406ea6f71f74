* gm_ota characterisation at the vtune that gives gm_target, and the gain cells' gm at vgain 0 V
xbias vtune vgain vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd 0 gm_bias
vdd vdd 0 {vdd}
vtune vtune 0 0.9
* the gain control off, as in the filter's binding benches
vgain vgain 0 0
* the target as a node voltage, read once in the control block
vtarget target 0 {gm_target}
ecm cmb 0 vcm 0 1

* xa: gm, its phase and the cell current, outputs shorted to vcm above a few hertz
xa ina inb oa ob vc1 vc2 vcm vbnc vbpc vdda 0 gm_ota
vdda vdda 0 {vdd}
eina ina sa cmi 0 1
einb inb sb cmi 0 1
* the inputs' common mode against vcm, moved for the common-mode slope of gm
vcmi cmi vcm 0
vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
coa oa va 1
voa va cmb 0
cob ob vb 1
vob vb cmb 0

* xg1, xg2: the filter's two gain cells on vc1g and vc2g, in parallel on xa's inputs, their outputs held at vcm;
* with vgain at 0 V they must be off (gain_off_pct, their gm against xa's at every step of the sweep)
xg1 ina inb ga gb vc1g vc2g vcm vbnc vbpc vdd 0 gm_ota
xg2 ina inb ga gb vc1g vc2g vcm vbnc vbpc vdd 0 gm_ota
vga ga cmb 0
vgb gb cmb 0

* xr: differential output resistance, inputs at vcm and outputs driven through large capacitors
xr vcm vcm ra rb vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
cra ra rda 1
vra rda cmb dc 0 ac 0.5
crb rb rdb 1
vrb rdb cmb dc 0 ac 0.5 180

* xl: large-signal gm, outputs held at vcm and a swept differential input
xl inl inm ol om vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
vdiff diff 0 0
einl inl cmb diff 0 0.5
einm inm cmb diff 0 -0.5
vol ol cmb 0
vom om cmb 0

.control
set num_threads=1
* search state lives in the const plot, which every analysis leaves alone
let target = 0
let vlow = -0.3
let vhigh = 2.1
let vt = 0
let gm = 0
let previous = 0
let offset = 0
let failed = 0
let rising = 1
let step = 0
let steps = 14
let phase = 0
let rout = 0
let spread = 0
let icell = 0
let opposite = 0
let low = 0
let high = 0
let low_mode = 0
let high_mode = 0
let gm_up = 0
let gm_down = 0
let cm_slope = 0
let gain_gm = 0
let gain_off = 0
let gain_unread = 0

op
let const.target = v(target)

* sweep the whole window in 50 mV steps: mode, and gm never falling by more than 1e-4 of the target
let const.vt = const.vlow
while const.vt < const.vhigh + 0.025
  alter vtune dc = $&const.vt
  op
  let const.offset = abs((v(oa) + v(ob)) / 2 - v(vcm))
  if const.offset > 0.05
    let const.failed = 1
    let const.rising = 0
  end
  ac lin 1 1e4 1e4
  let const.gm = real((i(voa) - i(vob)) / 2)
  if const.gm < const.previous - const.target * 1e-4
    let const.rising = 0
  end
  * the gain cells' gm, in percent of the cell's, read only where the cell's gm is positive
  let const.gain_gm = abs(real((i(vga) - i(vgb)) / 2))
  if const.gm > 0
    let const.gain_gm = const.gain_gm / const.gm * 100
    if const.gain_gm > const.gain_off
      let const.gain_off = const.gain_gm
    end
  else
    let const.gain_unread = 1
  end
  * keep gm at the ends of the control range, 0 V and 1.8 V
  if abs(const.vt) < 0.01
    let const.low = const.gm
    let const.low_mode = const.offset <= 0.05
  end
  if abs(const.vt - 1.8) < 0.01
    let const.high = const.gm
    let const.high_mode = const.offset <= 0.05
  end
  let const.previous = const.gm
  let const.vt = const.vt + 0.05
end
echo "gm_monotonic = $&const.rising"
if const.gain_unread = 0
  echo "gain_off_pct = $&const.gain_off"
else
  echo "ota: the cell's gm is not positive at every step of the sweep, so the gain cells' share is not read"
end
if const.low_mode
  let gm_low_us = const.low * 1e6
  echo "gm_low_us = $&gm_low_us"
else
  echo "ota: the cell leaves its mode at vtune 0 V"
end
if const.high_mode
  let gm_high_us = const.high * 1e6
  echo "gm_high_us = $&gm_high_us"
else
  echo "ota: the cell leaves its mode at vtune 1.8 V"
end

* bracket, then bisect in a fixed number of steps, checking the mode at each
let const.vt = const.vlow
alter vtune dc = $&const.vt
ac lin 1 1e4 1e4
if real((i(voa) - i(vob)) / 2) >= const.target
  let const.failed = 1
end
let const.vt = const.vhigh
alter vtune dc = $&const.vt
ac lin 1 1e4 1e4
if real((i(voa) - i(vob)) / 2) <= const.target
  let const.failed = 1
end
while const.step < const.steps
  let const.vt = (const.vlow + const.vhigh) / 2
  alter vtune dc = $&const.vt
  op
  let const.offset = abs((v(oa) + v(ob)) / 2 - v(vcm))
  if const.offset > 0.05
    let const.failed = 1
  end
  ac lin 1 1e4 1e4
  if real((i(voa) - i(vob)) / 2) < const.target
    let const.vlow = const.vt
  else
    let const.vhigh = const.vt
  end
  let const.step = const.step + 1
end

* cell current over the control range, 0 V to 1.8 V
dc vtune 0 1.8 0.05
let const.icell = vecmax(abs(i(vdda))) * 1e6

* figures at the tuned point
if const.failed = 0
  let const.vt = (const.vlow + const.vhigh) / 2
  alter vtune dc = $&const.vt
  ac lin 1 1e4 1e4
  let const.gm = real((i(voa) - i(vob)) / 2)
  let const.rout = abs(real(1 / ((i(vra) - i(vrb)) / 2)))
  ac lin 1 2.5e6 2.5e6
  let const.phase = abs(ph((i(voa) - i(vob)) / 2) + 1 / (const.gm * const.rout)) * 180 / pi
  * sweep 10 mV past each end so the derivative is central over +/-100 mV
  dc vdiff -0.11 0.11 0.005
  let current = (i(vol) - i(vom)) / 2
  let slope = deriv(current)
  let inside = slope[2,42]
  let const.spread = vecmax(abs(inside / slope[22] - 1)) * 100
  * common-mode slope of gm: both inputs 10 mV above, then below vcm, in percent of gm per mV
  alter vcmi dc = 0.01
  ac lin 1 1e4 1e4
  let const.gm_up = real((i(voa) - i(vob)) / 2)
  alter vcmi dc = -0.01
  ac lin 1 1e4 1e4
  let const.gm_down = real((i(voa) - i(vob)) / 2)
  alter vcmi dc = 0
  let const.cm_slope = (const.gm_up - const.gm_down) / const.gm / 20 * 100
  let cm_slope_abs = abs(const.cm_slope)
  let gm_us = const.gm * 1e6
  let rout_mohm = const.rout / 1e6
  echo "vtune_v = $&const.vt"
  echo "gm_us = $&gm_us"
  echo "phase_err_deg = $&const.phase"
  echo "rout_mohm = $&rout_mohm"
  echo "gm_dev_pct = $&const.spread"
  echo "icell_ua = $&const.icell"
  echo "gm_cm_slope_signed_pct_mv = $&const.cm_slope"
  echo "gm_cm_slope_pct_mv = $&cm_slope_abs"
else
  echo "ota: the search left the operating mode or did not bracket gm_target"
end

* saturation margins with the swing applied, read by benches/saturation.py
set width=400
set tuned = "$&const.vt"
foreach end $tuned 0 1.8
  alter vtune dc = $end
  foreach input 0.1 -0.1
    foreach output 0.05 -0.05
      let const.opposite = 0 - $output
      alter vdiff dc = $input
      alter vol dc = $output
      alter vom dc = $&const.opposite
      op
      echo "swing case vtune $end input $input output $output"
      show m : vds vdsat id
    end
  end
end
.endc
.end
