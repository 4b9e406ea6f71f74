* replica integrator with a 2 mV input offset, open loop and with slow DC feedback
.param gm = 50u
.param ro = 10meg
.param crep = 3.09p

* ideal replica cell with gm ro = 500 and a common-mode path for the operating point
.subckt replica inp inn outp outn
gout outn outp inp inn {gm}
rout outp outn {ro}
rcmp outp 0 1e12
rcmn outn 0 1e12
.ends replica

* open loop: both inputs at vcm, offset in series with the positive input
vos1 ip1 xp1 dc 2m
vsp1 xp1 0 dc 0 ac 0.5
vsn1 in1 0 dc 0 ac 0.5 180
x1 ip1 in1 o1p o1n replica
c1 o1p o1n {crep}

* slow DC feedback from each output to the opposite input, test signal AC-coupled
vos2 ip2 xp2 dc 2m
vsp2 sp2 0 dc 0 ac 0.5
vsn2 sn2 0 dc 0 ac 0.5 180
ccp sp2 xp2 1n
ccn sn2 in2 1n
rfp o2n xp2 1g
rfn o2p in2 1g
x2 ip2 in2 o2p o2n replica
c2 o2p o2n {crep}

.control
set num_threads=1
op
let out_open = v(o1p) - v(o1n)
let out_fed = v(o2p) - v(o2n)
echo "out_open_v = $&out_open"
echo "out_fed_v = $&out_fed"
ac dec 200 1e5 1e8
let gain_open = mag((v(o1p) - v(o1n)) / (v(ip1) - v(in1)))
let gain_fed = mag((v(o2p) - v(o2n)) / (v(ip2) - v(in2)))
meas ac fu_open_hz when gain_open=1
meas ac fu_fed_hz when gain_fed=1
.endc
.end
