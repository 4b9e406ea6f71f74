* stand-in gm_bias with a fixed vcm
.subckt gm_bias vtune vgain vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd vss
vvcm vcm vss 0.9
rc1 vc1 vss 1e6
rc2 vc2 vss 1e6
rc2g vc2g vss 1e6
rc1g vc1g vss 1e6
rbnc vbnc vss 1e6
rbpc vbpc vss 1e6
.ends gm_bias
