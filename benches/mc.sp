* lpf5 mismatch sample: hold = 1 where the response at the replica-tuned vtune keeps ripple_max and atten_min
* The search and the sweeps are those of the ac bench (benches/ac.sp); only the figure printed at the end differs.
xf inp inn outp outn vtune vgain rep_inp rep_inn rep_outp rep_outn vcm vdd 0 lpf5
vdd vdd 0 {vdd}
vtune vtune 0 0.9
* the gain cells off, as the binding rows ask
vgain vgain 0 0
* the band edges as node voltages, read once in the control block
vfpass fpass 0 {f_pass}
vfstop fstop 0 {f_stop}
vrmax rmax 0 {ripple_max}
vamin amin 0 {atten_min}
ecm cmb 0 vcm 0 1

* filter input: a differential test signal about vcm
vinp inp cmb dc 0 ac 0.5
vinn inn cmb dc 0 ac 0.5 180

* replica: slow DC feedback from each output to the opposite input, test signal AC-coupled. The feedback is
* taken about vcm, so that the replica's inputs sit at vcm as the port table asks and not at the common mode of
* its own outputs, whose CMFB offset would move the replica's gm away from the filter's.
vrp rsp cmb dc 0 ac 0.5
vrn rsn cmb dc 0 ac 0.5 180
ccp rsp rep_inp 1n
ccn rsn rep_inn 1n
efp fbp cmb rep_outn rep_outp 0.5
efn fbn cmb rep_outp rep_outn 0.5
rfp fbp rep_inp 1g
rfn fbn rep_inn 1g

* KLU factors the filter's matrix in about half the time of the default solver
.option klu

.control
set num_threads=1
* search state lives in the const plot, which every analysis leaves alone
* funity: the replica's unity-gain target, replica.unity_gain_hz of the synthesis output of
* python3 -m rotaxa synth designs/lpf5.toml (tests/test_filter_benches.py holds the two equal)
let funity = 2.694194e6
let fpass = 0
let fstop = 0
let vlow = -0.3
let vhigh = 2.1
let vt = 0
let step = 0
let steps = 14
let failed = 0
let gain = 0
let dc_gain = 0
let ladder_gain = 0
let offset = 0
let rep_cm = 0
let out_cm = 0
let expected = -6.0206
let ripple = 0
let pmax = 0
let atten = 0
let idd = 0
let ripple_max = 0
let atten_min = 0
let hold = 0

op
let const.fpass = v(fpass)
let const.fstop = v(fstop)
let const.ripple_max = v(rmax)
let const.atten_min = v(amin)

* the replica at each end of the window on either side of its target; the ends only bracket the search, and
* the cell's tuning floor leaves the filter out of its mode at -0.3 V, so the mode is judged at the steps
foreach end -0.3 2.1
  alter vtune dc = $end
  op
  let const.offset = (v(rep_outp) - v(rep_outn)) * 1e3
  ac lin 1 $&const.funity $&const.funity
  let const.gain = mag((v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn)))
  echo "mc: window end at vtune $end V: replica gain $&const.gain, offset $&const.offset mV"
  if $end < 0 & const.gain >= 1
    echo "mc: the replica is past its target already at vtune -0.3 V"
    let const.failed = 1
  end
  if $end > 0 & const.gain <= 1
    echo "mc: the replica does not reach its target by vtune 2.1 V"
    let const.failed = 1
  end
end

* bisect in a fixed number of steps, judging the mode at each
while const.step < const.steps
  let const.vt = (const.vlow + const.vhigh) / 2
  alter vtune dc = $&const.vt
  op
  let const.offset = (v(rep_outp) - v(rep_outn)) * 1e3
  let const.rep_cm = ((v(rep_outp) + v(rep_outn)) / 2 - v(vcm)) * 1e3
  let const.out_cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
  ac lin 3 1 $&const.funity
  let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let l = db((v(outp) - v(outn)) / (v(xf.n1p) - v(xf.n1n)))
  let r = mag((v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn)))
  let const.dc_gain = h[0]
  let const.ladder_gain = l[0]
  let const.gain = r[2]
  echo "mc: step at vtune $&const.vt V: replica gain $&const.gain, offset $&const.offset mV, common mode $&const.rep_cm mV; filter output common mode $&const.out_cm mV, DC gain $&const.dc_gain dB, node 1 to output $&const.ladder_gain dB"
  * both common-mode loops at every step
  if abs(const.rep_cm) > 50 | abs(const.out_cm) > 50
    echo "mc: a common mode leaves its 50 mV window at vtune $&const.vt V"
    let const.failed = 1
  end
  * offset and DC gain where the replica reads within a factor of two of its target; below that the cell sits
  * on its tuning floor, and the check of the tuned point below fails if such a step sent the search wrong
  if const.gain >= 0.5 & const.gain <= 2
    if abs(const.offset) > 100
      echo "mc: the replica's output offset leaves its 100 mV window at vtune $&const.vt V"
      let const.failed = 1
    end
    if abs(const.dc_gain - const.expected) > 1
      echo "mc: the filter's DC gain is $&const.dc_gain dB at vtune $&const.vt V"
      let const.failed = 1
    end
  end
  if const.gain < 1
    let const.vlow = const.vt
  else
    let const.vhigh = const.vt
  end
  let const.step = const.step + 1
end

* the filter at the tuned point
let const.vt = (const.vlow + const.vhigh) / 2
alter vtune dc = $&const.vt
op
let const.idd = -i(vdd) * 1e3
let const.offset = (v(rep_outp) - v(rep_outn)) * 1e3
let const.rep_cm = ((v(rep_outp) + v(rep_outn)) / 2 - v(vcm)) * 1e3
let const.out_cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
if abs(const.rep_cm) > 50 | abs(const.out_cm) > 50 | abs(const.offset) > 100
  echo "mc: the tuned point is out of mode: replica offset $&const.offset mV, common modes $&const.rep_cm mV and $&const.out_cm mV"
  let const.failed = 1
end
* the replica must read unity there, which it does not if any step sent the search the wrong way
ac lin 1 $&const.funity $&const.funity
let const.gain = mag((v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn)))
if abs(const.gain - 1) > 0.01
  echo "mc: the replica reads $&const.gain at its target frequency at the tuned point"
  let const.failed = 1
end
* passband from 1 Hz to f_pass on a 1 kHz grid, f_pass itself the last point
ac lin 2501 1 $&const.fpass
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.dc_gain = h[0]
let const.pmax = vecmax(h)
let const.ripple = vecmax(h) - vecmin(h)
if abs(const.dc_gain - const.expected) > 1
  echo "mc: the filter's DC gain is $&const.dc_gain dB at the tuned point"
  let const.failed = 1
end
* stopband from f_stop, its first point, to 100 MHz at 200 points per decade
ac dec 200 $&const.fstop 100e6
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.atten = const.pmax - vecmax(h)

* a sample whose search fails holds nothing
if const.failed = 0
  if const.ripple <= const.ripple_max & const.atten >= const.atten_min
    let const.hold = 1
  end
  echo "mc: ripple $&const.ripple dB, attenuation $&const.atten dB, vtune $&const.vt V"
  * the analog figures beside the count, so that the samples' spread shows
  echo "ripple_db = $&const.ripple"
  echo "atten_db = $&const.atten"
  echo "vtune_v = $&const.vt"
else
  echo "mc: the search left the operating mode or did not bracket the replica's target"
end
echo "hold = $&const.hold"
echo "mc: done"
.endc
.end
