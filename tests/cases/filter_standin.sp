* stand-in gm_ota, gm_bias and MIM unit for the filter benches' own searches
* gm rises linearly from gm_floor at vtune = -0.3 V by gm_top at 2.1 V (vc2 follows vtune), times vc1, the tail.
* Each cell has the input and output capacitance that designs/lpf5.toml records, a differential output
* conductance output_conductance times vc1, and draws cell_current times vc1; the bias draws bias_current.
* mode_step moves every cell's output common mode by that much above vtune = mode_from, gain_share is each gain cell's gm as a share of a
* filter cell's (vc1g, their tail, sits at gain_share and vc2g follows vtune), and
* input_offset and offset_current are every cell's input offset and output offset current; gm_jump
* adds a step to gm above vtune = jump_at, and cm_slope is gm's relative change per volt of input common mode
* above vcm. The MIM unit is the synthesis' own model,
* 2 fF/um2 over the drawn side grown by 0.15 um, so that the filter is the synthesis' rounded ladder.
.param gm_top = 100e-6
.param gm_floor = 1e-6
.param output_conductance = 0
.param input_capacitance = 10.19f
.param output_capacitance = 69.05f
.param common_mode_resistance = 1e9
.param mode_step = 0
.param mode_from = 1.5
.param cell_current = 30u
.param bias_current = 40u
.param gain_share = 0
.param input_offset = 0
.param offset_current = 0
.param gm_jump = 0
.param cm_slope = 0
.param jump_at = 0.8

.subckt gm_ota inp inn outp outn vc1 vc2 vcm vbnc vbpc vdd vss
bgm outn outp i = v(vc1) * ((gm_floor + gm_top * (v(vc2) + 0.3) / 2.4 + gm_jump * (v(vc2) > jump_at ? 1 : 0)) * (1 + cm_slope * ((v(inp) + v(inn)) / 2 - v(vcm))) * (v(inp, inn) + input_offset) + offset_current)
cin inp inn {input_capacitance}
cout outp outn {output_capacitance}
bgout outp outn i = output_conductance * v(vc1) * v(outp, outn)
* common mode: each output tied to vcm, shifted by mode_step above vtune = mode_from
bshift shift vss v = mode_step * (v(vc2) > mode_from ? 1 : 0)
ecm cm vss vol = v(vcm) + v(shift)
rcmp outp cm {common_mode_resistance}
rcmn outn cm {common_mode_resistance}
* the supply current follows the tail, so a gain cell at vgain 0 V draws none
bidd vdd vss i = cell_current * v(vc1)
.ends gm_ota

.subckt gm_bias vtune vgain vc1 vc2 vc2g vc1g vcm vbnc vbpc vdd vss
evc2 vc2 vss vtune vss 1
* the gain cells follow the filter's law scaled by gain_share, which moves the DC gain by
* 20 log10(1 + cells x gain_share)
evc2g vc2g vss vtune vss 1
vvc1g vc1g vss {gain_share}
vvc1 vc1 vss 1
rvbnc vbnc vss 1meg
rvbpc vbpc vss 1meg
* vcm at half the supply, from a source that draws nothing from vdd
evcm vcm vss vdd vss 0.5
ibias vdd vss {bias_current}
.ends gm_bias

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15 * (w + 0.15) * (l + 0.15)}
.ends sky130_fd_pr__cap_mim_m3_1
