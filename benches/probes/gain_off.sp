* probe: the two gain cells at vgain vg against one filter cell at vtune vt: gm, the gain cells' supply current
* and their bias nets, with every output held at vcm
xb vtn vgn vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd 0 gm_bias
vtn vtn 0 {vt}
vgn vgn 0 {vg}
vdd vdd 0 {vdd}
ecm cmb 0 vcm 0 1

vsa sa 0 dc 0 ac 0.5
vsb sb 0 dc 0 ac 0.5 180
eina ina cmb sa 0 1
einb inb cmb sb 0 1

* the filter cell
xa ina inb oa ob vc1 vc2 vcm vbnc vbpc vdd 0 gm_ota
voa oa cmb 0
vob ob cmb 0

* the gain cells, on a supply of their own so that their current shows
xg1 ina inb ga gb vc1g vc2g vcm vbnc vbpc vddg 0 gm_ota
xg2 ina inb ga gb vc1g vc2g vcm vbnc vbpc vddg 0 gm_ota
vddg vddg 0 {vdd}
vga ga cmb 0
vgb gb cmb 0

.control
set num_threads=1
op
let vc1g_mv = v(vc1g) * 1000
let vc2g_v = v(vc2g)
let idd_na = -i(vddg) * 1e9
echo "vc1g_mv = $&vc1g_mv"
echo "vc2g_v = $&vc2g_v"
echo "gain_idd_na = $&idd_na"
ac lin 1 1e4 1e4
let cell = real((i(voa) - i(vob)) / 2)
let gain = real((i(vga) - i(vgb)) / 2)
let cell_us = cell * 1e6
let gain_ns = gain * 1e9
let share = gain / cell * 100
echo "cell_gm_us = $&cell_us"
echo "gain_gm_ns = $&gain_ns"
echo "gain_share_pct = $&share"
.endc
.end
