* lpf5 control voltage that puts the -3 dB frequency at fc_target
xf inp inn outp outn vtune vgain rep_inp rep_inn rep_outp rep_outn vcm vdd 0 lpf5
vdd vdd 0 {vdd}
vtune vtune 0 0.9
* the gain cells off, as the binding rows ask
vgain vgain 0 0
* the target as a node voltage, read once in the control block
vtarget target 0 {fc_target}
ecm cmb 0 vcm 0 1

* filter input: a differential test signal about vcm
vinp inp cmb dc 0 ac 0.5
vinn inn cmb dc 0 ac 0.5 180

* the replica idles with its inputs at vcm and slow DC feedback, as in the ac bench
efp fbp cmb rep_outn rep_outp 0.5
efn fbn cmb rep_outp rep_outn 0.5
rfp fbp rep_inp 1g
rfn fbn rep_inn 1g

* KLU factors the filter's matrix in about half the time of the default solver
.option klu

.control
set num_threads=1
* search state lives in the const plot, which every analysis leaves alone
let target = 0
let vlow = -0.3
let vhigh = 2.1
let vt = 0
let step = 0
let steps = 14
let failed = 0
let unbracketed = 0
let below = 0
let dc_gain = 0
let expected = -6.0206
let half = 3.0103
let level = 0
let k = 0
let fc = 0

op
let const.target = v(target)

* the gain cells off: the DC gain at vtune 0.3 V, the search's second step whenever its first, at 0.9 V, lies past
* the target. The filter's cells sit near their floor there, so a gain cell that is not off moves the gain most.
alter vtune dc = 0.3
op
ac lin 3 1 $&const.target
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.dc_gain = h[0]
echo "dc_gain_0v3_db = $&const.dc_gain"

* the filter at each end of the window: output common mode in its window, and the target bracketed by the
* gain at fc_target against the half-power level below that end's own DC gain
foreach end -0.3 2.1
  alter vtune dc = $end
  op
  if abs((v(outp) + v(outn)) / 2 - v(vcm)) > 0.05
    echo "tune: the filter's output common mode leaves its window at vtune $end V"
    let const.failed = 1
  end
  ac lin 3 1 $&const.target
  let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let const.below = 0
  if h[2] < h[0] - const.half
    let const.below = 1
  end
  if $end < 0 & const.below = 0
    echo "tune: the cutoff is above fc_target already at vtune -0.3 V"
    let const.unbracketed = 1
  end
  if $end > 0 & const.below = 1
    echo "tune: the cutoff does not reach fc_target by vtune 2.1 V"
    let const.unbracketed = 1
  end
end

* bisect in a fixed number of steps; the filter must be in its mode at every step
while const.step < const.steps
  let const.vt = (const.vlow + const.vhigh) / 2
  alter vtune dc = $&const.vt
  op
  if abs((v(outp) + v(outn)) / 2 - v(vcm)) > 0.05
    echo "tune: the filter's output common mode leaves its window at vtune $&const.vt V"
    let const.failed = 1
  end
  ac lin 3 1 $&const.target
  let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  if abs(h[0] - const.expected) > 1
    let const.dc_gain = h[0]
    echo "tune: the filter's DC gain is $&const.dc_gain dB at vtune $&const.vt V"
    let const.failed = 1
  end
  if h[2] < h[0] - const.half
    let const.vlow = const.vt
  else
    let const.vhigh = const.vt
  end
  let const.step = const.step + 1
end

if const.failed = 0 & const.unbracketed = 0
  let const.vt = (const.vlow + const.vhigh) / 2
  echo "vtune_v = $&const.vt"
end
if const.failed = 1
  echo "tune: the search left the operating mode, so no vtune_v"
end
if const.unbracketed = 1
  * the -3 dB frequency at both ends of the control range, so that the miss can be quoted
  foreach end 0 1.8
    alter vtune dc = $end
    ac dec 200 1e3 2e7
    let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
    let f = frequency
    let const.level = h[0] - const.half
    let const.fc = 0
    let const.k = 1
    while const.k < length(h)
      if const.fc = 0 & h[const.k] < const.level
        let const.fc = real(f[const.k - 1] + (h[const.k - 1] - const.level) / (h[const.k - 1] - h[const.k]) * (f[const.k] - f[const.k - 1])) / 1e6
      end
      let const.k = const.k + 1
    end
    if const.fc = 0
      echo "tune: the response does not fall to its -3 dB level below 20 MHz at vtune $end V"
    end
    if const.fc > 0 & $end < 1
      echo "fc_at_0v_mhz = $&const.fc"
    end
    if const.fc > 0 & $end > 1
      echo "fc_at_1v8_mhz = $&const.fc"
    end
  end
  echo "tune: fc_target is not bracketed, so no vtune_v"
end
echo "tune: done"
.endc
.end
