* gm_ota CMFB loop gain, cut at the CMFB amplifier's output
* Each gm_ota_cmfb is the cell with the output current sources' gates on vcmpx. vz closes the loop in DC and
* injects a voltage in AC, iz injects a current; the two runs give the loop gain with both sides' loading
* (Middlebrook's double injection). Every loop of a node is cut at once, so the figure is the node's.
* The cells are gm_ota_cmfb and gm_bias as signoff supplies them: extracted from build/layout/gm_ota_cmfb.gds and
* build/layout/gm_bias.gds in signoff run, their schematics under signoff sim --schematic. The loads are ideal
* differential capacitors, with no wiring of the filter's nodes yet.

* one cell with its differential capacitor alone, the lightest load (the replica, and each cell of nodes 2 and 4)
xb1 vtune 0 vc1_1 vc2_1 vc2g_1 vc1g_1 vcm_1 vbnc_1 vbpc_1 vdd 0 gm_bias
xa1 vcm_1 vcm_1 p1 n1 vc1_1 vc2_1 vcm_1 vbnc_1 vbpc_1 vdd 0 x1a y1a gm_ota_cmfb
cl1 p1 n1 3p
vz1a y1a x1a dc 0 ac 0
iz1a 0 y1a dc 0 ac 0

* node 1: G_in, G_s on the node itself, G_1c from node 2, which is held at vcm, and the two gain cells, which are
* off with vgain at 0 V and so load the node without a loop of their own
xb2 vtune 0 vc1_2 vc2_2 vc2g_2 vc1g_2 vcm_2 vbnc_2 vbpc_2 vdd 0 gm_bias
xa2 vcm_2 vcm_2 p2 n2 vc1_2 vc2_2 vcm_2 vbnc_2 vbpc_2 vdd 0 x2a y2a gm_ota_cmfb
xc2 p2 n2 n2 p2 vc1_2 vc2_2 vcm_2 vbnc_2 vbpc_2 vdd 0 x2b y2b gm_ota_cmfb
xd2 vcm_2 vcm_2 n2 p2 vc1_2 vc2_2 vcm_2 vbnc_2 vbpc_2 vdd 0 x2c y2c gm_ota_cmfb
xg2a vcm_2 vcm_2 p2 n2 vc1g_2 vc2g_2 vcm_2 vbnc_2 vbpc_2 vdd 0 gm_ota
xg2b vcm_2 vcm_2 p2 n2 vc1g_2 vc2g_2 vcm_2 vbnc_2 vbpc_2 vdd 0 gm_ota
cl2 p2 n2 6p
vz2a y2a x2a dc 0 ac 0
iz2a 0 y2a dc 0 ac 0
vz2b y2b x2b dc 0 ac 0
iz2b 0 y2b dc 0 ac 0
vz2c y2c x2c dc 0 ac 0
iz2c 0 y2c dc 0 ac 0

* node 2: G_1a and G_1b, their inputs from nodes 1 and 3 held at vcm
xb3 vtune 0 vc1_3 vc2_3 vc2g_3 vc1g_3 vcm_3 vbnc_3 vbpc_3 vdd 0 gm_bias
xa3 vcm_3 vcm_3 p3 n3 vc1_3 vc2_3 vcm_3 vbnc_3 vbpc_3 vdd 0 x3a y3a gm_ota_cmfb
xc3 vcm_3 vcm_3 p3 n3 vc1_3 vc2_3 vcm_3 vbnc_3 vbpc_3 vdd 0 x3b y3b gm_ota_cmfb
cl3 p3 n3 3p
vz3a y3a x3a dc 0 ac 0
iz3a 0 y3a dc 0 ac 0
vz3b y3b x3b dc 0 ac 0
iz3b 0 y3b dc 0 ac 0

* node 1 with the gain cells on, vgain at 1.8 V: all five loops cut at once
xb4 vtune vgon vc1_4 vc2_4 vc2g_4 vc1g_4 vcm_4 vbnc_4 vbpc_4 vdd 0 gm_bias
xa4 vcm_4 vcm_4 p4 n4 vc1_4 vc2_4 vcm_4 vbnc_4 vbpc_4 vdd 0 x4a y4a gm_ota_cmfb
xc4 p4 n4 n4 p4 vc1_4 vc2_4 vcm_4 vbnc_4 vbpc_4 vdd 0 x4b y4b gm_ota_cmfb
xd4 vcm_4 vcm_4 n4 p4 vc1_4 vc2_4 vcm_4 vbnc_4 vbpc_4 vdd 0 x4c y4c gm_ota_cmfb
xg4a vcm_4 vcm_4 p4 n4 vc1g_4 vc2g_4 vcm_4 vbnc_4 vbpc_4 vdd 0 x4d y4d gm_ota_cmfb
xg4b vcm_4 vcm_4 p4 n4 vc1g_4 vc2g_4 vcm_4 vbnc_4 vbpc_4 vdd 0 x4e y4e gm_ota_cmfb
cl4 p4 n4 6p
vz4a y4a x4a dc 0 ac 0
iz4a 0 y4a dc 0 ac 0
vz4b y4b x4b dc 0 ac 0
iz4b 0 y4b dc 0 ac 0
vz4c y4c x4c dc 0 ac 0
iz4c 0 y4c dc 0 ac 0
vz4d y4d x4d dc 0 ac 0
iz4d 0 y4d dc 0 ac 0
vz4e y4e x4e dc 0 ac 0
iz4e 0 y4e dc 0 ac 0
vgon vgon 0 1.8

vdd vdd 0 {vdd}
vtune vtune 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* cases as name, cells
let cells = vector(4)
let cells[0] = 1
let cells[1] = 3
let cells[2] = 2
let cells[3] = 5
let tune = vector(3)
let tune[0] = 0
let tune[1] = 0.9
let tune[2] = 1.8

let k = 0
while k < 3
  let vt = tune[k]
  alter vtune dc = $&vt
  let c = 1
  while c <= 4
    let n = cells[c - 1]
    if n = 1
      set cuts = ( a )
    end
    if n = 2
      set cuts = ( a b )
    end
    if n = 3
      set cuts = ( a b c )
    end
    if n = 5
      set cuts = ( a b c d e )
    end
    set case = $&c

    * voltage injection
    foreach s $cuts
      alter vz{$case}{$s} acmag = 1
      alter iz{$case}{$s} acmag = 0
    end
    ac dec 40 1e4 1e10
    set voltage_plot = $curplot
    let vx = 0
    let vy = 0
    foreach s $cuts
      let vx = vx + v(x{$case}{$s})
      let vy = vy + v(y{$case}{$s})
    end
    let tv = -vx / vy

    * current injection
    foreach s $cuts
      alter vz{$case}{$s} acmag = 0
      alter iz{$case}{$s} acmag = 1
    end
    ac dec 40 1e4 1e10
    let ix = 0
    foreach s $cuts
      let ix = ix - i(vz{$case}{$s})
    end
    let ti = -ix / (ix + $&n)
    foreach s $cuts
      alter iz{$case}{$s} acmag = 0
    end

    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let t_re = real(t)
    let t_im = imag(t)
    wrdata cmfb_case{$case}_tune{$&k}.txt t_re t_im
    echo "cmfb: case $case at vtune $&vt V written"
    let c = c + 1
  end
  let k = k + 1
end
echo "cmfb: done"
.endc
.end
