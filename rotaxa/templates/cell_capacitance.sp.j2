* gm_ota input and output admittance
.lib {{ library }} {{ process }}
.temp {{ temperature }}
.include {{ bias }}
.include {{ ota }}

vdd vdd 0 {{ vdd }}
vtune vtune 0 {{ vtune }}

* inputs driven about vcm, outputs held at vcm
xbias_in vtune vtune vc1_in vc2_in vc2g_in vc1g_in vcm_in vbnc_in vbpc_in vdd 0 gm_bias
ecm_in cm_in 0 vcm_in 0 1
vinp inp_in cm_in dc 0 ac {{ half }}
vinn inn_in cm_in dc 0 ac {{ half }} 180
voutp_held outp_in cm_in 0
voutn_held outn_in cm_in 0
xin inp_in inn_in outp_in outn_in vc1_in vc2_in vcm_in vbnc_in vbpc_in vdd 0 gm_ota

* outputs driven about vcm, inputs held at vcm
xbias_out vtune vtune vc1_out vc2_out vc2g_out vc1g_out vcm_out vbnc_out vbpc_out vdd 0 gm_bias
ecm_out cm_out 0 vcm_out 0 1
vinp_held inp_out cm_out 0
vinn_held inn_out cm_out 0
voutp outp_out cm_out dc 0 ac {{ half }}
voutn outn_out cm_out dc 0 ac {{ half }} 180
xout inp_out inn_out outp_out outn_out vc1_out vc2_out vcm_out vbnc_out vbpc_out vdd 0 gm_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 {{ f_low }} {{ f_high }}

* differential current into the cell over the differential voltage
let input = (i(vinn) - i(vinp)) / 2 / (v(inp_in) - v(inn_in))
let output = (i(voutn) - i(voutp)) / 2 / (v(outp_out) - v(outn_out))
wrdata input.txt input
wrdata output.txt output
.endc
.end
