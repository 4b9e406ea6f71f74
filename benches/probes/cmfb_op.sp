* gm_ota CMFB operating point for the hand calculation of its loop
xb vtune 0 vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd 0 gm_bias
xa vcm vcm p n vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
cl p n 3p
vdd vdd 0 {vdd}
vtune vtune 0 0.9

.control
set num_threads=1
op

* sense pair, diode and its cascode, current sources and their cascodes
let gm8 = @m.xa.xm8a.msky130_fd_pr__nfet_01v8[gm]
let gm11 = @m.xa.xm11.msky130_fd_pr__pfet_01v8[gm]
let gm11c = @m.xa.xm11c.msky130_fd_pr__pfet_01v8[gm]
let gm4 = 8 * @m.xa.xm4a_1.msky130_fd_pr__pfet_01v8[gm]
let gm5 = 8 * @m.xa.xm5a_1.msky130_fd_pr__pfet_01v8[gm]

* node capacitances: vcmp, the sense tail, the cascodes' sources and the diode's cascode node
let cp = 16 * @m.xa.xm4a_1.msky130_fd_pr__pfet_01v8[cgg] + @m.xa.xm11.msky130_fd_pr__pfet_01v8[cgg]
let ct = -@m.xa.xm8a.msky130_fd_pr__nfet_01v8[cgs] - @m.xa.xm8b.msky130_fd_pr__nfet_01v8[cgs] + @m.xa.xm10a.msky130_fd_pr__nfet_01v8[cdd]
let cpn = 8 * (@m.xa.xm4a_1.msky130_fd_pr__pfet_01v8[cdd] - @m.xa.xm5a_1.msky130_fd_pr__pfet_01v8[cgs])
let ck1 = @m.xa.xm11.msky130_fd_pr__pfet_01v8[cdd] - @m.xa.xm11c.msky130_fd_pr__pfet_01v8[cgs]
let co = -@m.xa.xm8a.msky130_fd_pr__nfet_01v8[cgs] / 2 + 2 * @m.xa.xm6a_1.msky130_fd_pr__nfet_01v8[cdd]


print gm8 * 1e6 gm11 * 1e6 gm11c * 1e6 gm4 * 1e6 gm5 * 1e6
print cp * 1e15 ct * 1e15 cpn * 1e15 ck1 * 1e15 co * 1e15
.endc
.end
