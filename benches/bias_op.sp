bias_op: operating point of fagim's replicas and LO common-mode clamp
* The test bed of testbed.inc at its operating point (LO and RF at zero, so
* the quad sits at the balanced LO). Prints the quad gate common mode beside
* its replicas in lo_buffer (CMR) and bias_gen (CMB), the static
* common-source voltage beside the replicas' CSS and CSB, the clamp currents
* (lo_buffer's I_C, the sink at one LO output, bias_gen's twin and its copy
* into the VOCMREF string), VL, VOCMREF and the supply current. (M1's
* current is in the conversion bench's log: the drawn core's devices are
* renumbered in its extraction.)
* Run outside CI by `make crossings` (benches/crossings.toml).
.param rf_emf=0 rf2_emf=0
.include testbed.inc
.control
op
let locm_v = (v(xdut.lop) + v(xdut.lon)) / 2
let cmr_v = v(xdut.xlobuf.cmr)
let cmb_v = v(xdut.xbias.cmb)
let cs_v = v(xdut.xcore.csp)
let css_v = v(xdut.xlobuf.css)
let csb_v = v(xdut.xbias.csb)
let clamp_ua = 1e6 * @n.xdut.xlobuf.xmx.nsg13_lv_nmos[ids]
let sink_ua = 1e6 * @n.xdut.xlobuf.xmsp.nsg13_lv_nmos[ids]
let twin_ua = 1e6 * @n.xdut.xbias.xmxb.nsg13_lv_nmos[ids]
let vocm_pull_ua = 1e6 * @n.xdut.xbias.xmxo.nsg13_lv_nmos[ids]
let vl_v = v(xdut.xbias.vl)
let vocmref_v = v(xdut.vocmref)
let idd_ma = -1e3 * i(vdd)
echo "locm_v = $&locm_v"
echo "cmr_v = $&cmr_v"
echo "cmb_v = $&cmb_v"
echo "cs_v = $&cs_v"
echo "css_v = $&css_v"
echo "csb_v = $&csb_v"
echo "clamp_ua = $&clamp_ua"
echo "sink_ua = $&sink_ua"
echo "twin_ua = $&twin_ua"
echo "vocm_pull_ua = $&vocm_pull_ua"
echo "vl_v = $&vl_v"
echo "vocmref_v = $&vocmref_v"
echo "idd_ma = $&idd_ma"
.endc
.end
