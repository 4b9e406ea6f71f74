* lpf5 response at the vtune that tunes the replica integrator to the synthesis' unity-gain target
xf inp inn outp outn vtune vgain rep_inp rep_inn rep_outp rep_outn vcm vdd 0 lpf5
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vtune vtune 0 0.9
* the gain cells off, as the binding rows ask
vgain vgain 0 0
* the band edges as node voltages, read once in the control block
vfpass fpass 0 {f_pass}
vfstop fstop 0 {f_stop}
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

* common-mode steps of 5 uA a half into each node in turn, set only for their transient
is1p 0 xf.n1p pwl(0 0 1 0)
is1n 0 xf.n1n pwl(0 0 1 0)
is2p 0 xf.n2p pwl(0 0 1 0)
is2n 0 xf.n2n pwl(0 0 1 0)
is3p 0 xf.n3p pwl(0 0 1 0)
is3n 0 xf.n3n pwl(0 0 1 0)
is4p 0 xf.n4p pwl(0 0 1 0)
is4n 0 xf.n4n pwl(0 0 1 0)
is5p 0 outp pwl(0 0 1 0)
is5n 0 outn pwl(0 0 1 0)
is6p 0 rep_outp pwl(0 0 1 0)
is6n 0 rep_outn pwl(0 0 1 0)

* start-up presets: each node's halves switched to vsetp and vsetn while vhold is high
vsetp setp 0 0
vsetn setn 0 0
vhold hold 0 dc 0 pwl(0 0 1 0)
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e13
s1p xf.n1p setp hold 0 preset
s1n xf.n1n setn hold 0 preset
s2p xf.n2p setp hold 0 preset
s2n xf.n2n setn hold 0 preset
s3p xf.n3p setp hold 0 preset
s3n xf.n3n setn hold 0 preset
s4p xf.n4p setp hold 0 preset
s4n xf.n4n setn hold 0 preset
s5p outp setp hold 0 preset
s5n outn setn hold 0 preset
s6p rep_outp setp hold 0 preset
s6n rep_outn setn hold 0 preset

* KLU factors the filter's matrix in about half the time of the default solver
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
let supply = 0
let trial = 0

op
let const.fpass = v(fpass)
let const.fstop = v(fstop)

* the replica at each end of the window on either side of its target; the ends only bracket the search, and
* the cell's tuning floor leaves the filter out of its mode at -0.3 V, so the mode is judged at the steps
foreach end -0.3 2.1
  alter vtune dc = $end
  op
  let const.offset = (v(rep_outp) - v(rep_outn)) * 1e3
  ac lin 1 $&const.funity $&const.funity
  let const.gain = mag((v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn)))
  echo "ac: window end at vtune $end V: replica gain $&const.gain, offset $&const.offset mV"
  if $end < 0 & const.gain >= 1
    echo "ac: the replica is past its target already at vtune -0.3 V"
    let const.failed = 1
  end
  if $end > 0 & const.gain <= 1
    echo "ac: the replica does not reach its target by vtune 2.1 V"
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
  echo "ac: step at vtune $&const.vt V: replica gain $&const.gain, offset $&const.offset mV, common mode $&const.rep_cm mV; filter output common mode $&const.out_cm mV, DC gain $&const.dc_gain dB, node 1 to output $&const.ladder_gain dB"
  * both common-mode loops at every step
  if abs(const.rep_cm) > 50 | abs(const.out_cm) > 50
    echo "ac: a common mode leaves its 50 mV window at vtune $&const.vt V"
    let const.failed = 1
  end
  * offset and DC gain where the replica reads within a factor of two of its target; below that the cell sits
  * on its tuning floor, and the check of the tuned point below fails if such a step sent the search wrong
  if const.gain >= 0.5 & const.gain <= 2
    if abs(const.offset) > 100
      echo "ac: the replica's output offset leaves its 100 mV window at vtune $&const.vt V"
      let const.failed = 1
    end
    if abs(const.dc_gain - const.expected) > 1
      echo "ac: the filter's DC gain is $&const.dc_gain dB at vtune $&const.vt V"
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
  echo "ac: the tuned point is out of mode: replica offset $&const.offset mV, common modes $&const.rep_cm mV and $&const.out_cm mV"
  let const.failed = 1
end
* the replica must read unity there, which it does not if any step sent the search the wrong way
ac lin 1 $&const.funity $&const.funity
let const.gain = mag((v(rep_outp) - v(rep_outn)) / (v(rep_inp) - v(rep_inn)))
if abs(const.gain - 1) > 0.01
  echo "ac: the replica reads $&const.gain at its target frequency at the tuned point"
  let const.failed = 1
end
* passband from 1 Hz to f_pass on a 1 kHz grid, f_pass itself the last point
ac lin 2501 1 $&const.fpass
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.dc_gain = h[0]
let const.pmax = vecmax(h)
let const.ripple = vecmax(h) - vecmin(h)
if abs(const.dc_gain - const.expected) > 1
  echo "ac: the filter's DC gain is $&const.dc_gain dB at the tuned point"
  let const.failed = 1
end
* stopband from f_stop, its first point, to 100 MHz at 200 points per decade
ac dec 200 $&const.fstop 100e6
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let const.atten = const.pmax - vecmax(h)

if const.failed = 0
  echo "ripple_db = $&const.ripple"
  echo "atten_db = $&const.atten"
  echo "idd_ma = $&const.idd"
  echo "vtune_v = $&const.vt"
else
  echo "ac: the search left the operating mode or did not bracket the replica's target, so no figure"
end
* common-mode step into each node in turn, from the tuned point
if const.failed = 0
  op
  let const.supply = v(vdd)
  let k = 1
  foreach node 1 2 3 4 5 6
    let start = 200e-9 + (k - 1) * 150e-9
    let rise = start + 1e-9
    alter @is{$node}p[pwl] = [ 0 0 $&start 0 $&rise 5e-6 ]
    alter @is{$node}n[pwl] = [ 0 0 $&start 0 $&rise 5e-6 ]
    let k = k + 1
  end
  tran 0.25n 1.1u 0 0.25n
  let cm1 = (v(xf.n1p) + v(xf.n1n)) / 2
  let cm2 = (v(xf.n2p) + v(xf.n2n)) / 2
  let cm3 = (v(xf.n3p) + v(xf.n3n)) / 2
  let cm4 = (v(xf.n4p) + v(xf.n4n)) / 2
  let cm5 = (v(outp) + v(outn)) / 2
  let cm6 = (v(rep_outp) + v(rep_outn)) / 2
  wrdata cm_step.txt cm1 cm2 cm3 cm4 cm5 cm6
  foreach node 1 2 3 4 5 6
    alter @is{$node}p[pwl] = [ 0 0 1 0 ]
    alter @is{$node}n[pwl] = [ 0 0 1 0 ]
  end
  * node 1 again with the gain cells on, vgain at 1.8 V, whose CMFB loops then join node 1's
  alter vgain dc = 1.8
  alter @is1p[pwl] = [ 0 0 200e-9 0 201e-9 5e-6 ]
  alter @is1n[pwl] = [ 0 0 200e-9 0 201e-9 5e-6 ]
  tran 0.25n 360n 0 0.25n
  let cm1 = (v(xf.n1p) + v(xf.n1n)) / 2
  let cm2 = (v(xf.n2p) + v(xf.n2n)) / 2
  let cm3 = (v(xf.n3p) + v(xf.n3n)) / 2
  let cm4 = (v(xf.n4p) + v(xf.n4n)) / 2
  let cm5 = (v(outp) + v(outn)) / 2
  let cm6 = (v(rep_outp) + v(rep_outn)) / 2
  wrdata cm_step_gain.txt cm1 cm2 cm3 cm4 cm5 cm6
  alter @is1p[pwl] = [ 0 0 1 0 ]
  alter @is1n[pwl] = [ 0 0 1 0 ]
  alter vgain dc = 0

  * start-up: a supply ramp from every node at 0 V, then the supply on with the nodes held high, low and apart
  * for 10 us. The replica's DC feedback is made fast here, because its 1 s time constant would hold the
  * replica wherever a preset left it.
  alter rfp = 1k
  alter rfn = 1k
  alter ccp = 1p
  alter ccn = 1p
  let const.trial = 1
  while const.trial <= 4
    if const.trial = 1
      alter @vdd[pwl] = [ 0 0 10e-6 $&const.supply ]
    else
      alter @vdd[pwl] = [ 0 $&const.supply 1 $&const.supply ]
      alter @vhold[pwl] = [ 0 1 10e-6 1 10.01e-6 0 ]
    end
    if const.trial = 2
      alter vsetp dc = $&const.supply
      alter vsetn dc = $&const.supply
    end
    if const.trial = 3
      alter vsetp dc = 0
      alter vsetn dc = 0
    end
    if const.trial = 4
      alter vsetp dc = $&const.supply
      alter vsetn dc = 0
    end
    tran 100n 30u 0 100n uic
    let cm1 = (v(xf.n1p) + v(xf.n1n)) / 2
    let cm2 = (v(xf.n2p) + v(xf.n2n)) / 2
    let cm3 = (v(xf.n3p) + v(xf.n3n)) / 2
    let cm4 = (v(xf.n4p) + v(xf.n4n)) / 2
    let cm5 = (v(outp) + v(outn)) / 2
    let cm6 = (v(rep_outp) + v(rep_outn)) / 2
    let vcm_now = v(vcm)
    let idd_now = -i(vdd)
    wrdata startup_case{$&const.trial}.txt cm1 cm2 cm3 cm4 cm5 cm6 vcm_now idd_now
    echo "ac: start-up case $&const.trial written"
    let const.trial = const.trial + 1
  end
end
echo "ac: done"
.endc
.end
