* stand-in gm_ota of plain capacitors
.subckt gm_ota inp inn outp outn vc1 vc2 vcm vbnc vbpc vdd vss
cin inp inn 20e-15
cout outp outn 30e-15
rout outp outn 10e6
.ends gm_ota
