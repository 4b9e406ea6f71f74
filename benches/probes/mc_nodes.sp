* probe: the filter's nodes and DC gain at a fixed vtune, with the mc bench's replica feedback
xf inp inn outp outn vtune vgain rep_inp rep_inn rep_outp rep_outn vcm vdd 0 lpf5
vdd vdd 0 {vdd}
vtune vtune 0 {vtune}
* the gain cells off, as the binding rows ask
vgain vgain 0 0
ecm cmb 0 vcm 0 1

* filter input: a differential test signal about vcm
vinp inp cmb dc 0 ac 0.5
vinn inn cmb dc 0 ac 0.5 180

* replica: the mc bench's slow DC feedback about vcm, test signal AC-coupled
vrp rsp cmb dc 0 ac 0.5
vrn rsn cmb dc 0 ac 0.5 180
ccp rsp rep_inp 1n
ccn rsn rep_inn 1n
efp fbp cmb rep_outn rep_outp 0.5
efn fbn cmb rep_outp rep_outn 0.5
rfp fbp rep_inp 1g
rfn fbn rep_inn 1g

.option klu

.control
set num_threads=1
op
* each node's common mode less vcm and its differential offset, mV
foreach node n1 n2 n3 n4
  let cm = ((v(xf.{$node}p) + v(xf.{$node}n)) / 2 - v(vcm)) * 1000
  let dif = (v(xf.{$node}p) - v(xf.{$node}n)) * 1000
  echo "$node: common mode $&cm mV, offset $&dif mV"
end
let cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let dif = (v(outp) - v(outn)) * 1000
echo "out: common mode $&cm mV, offset $&dif mV"
let cm = ((v(rep_outp) + v(rep_outn)) / 2 - v(vcm)) * 1000
let dif = (v(rep_outp) - v(rep_outn)) * 1000
echo "rep: common mode $&cm mV, offset $&dif mV"
ac lin 1 1 1
let h = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let g = h
let dg = g + 6.0206
echo "dc_gain_db = $&g"
echo "dc_gain_error_db = $&dg"
.endc
.end
