bias: the drawn bias generator alone at its operating point
* bias_gen (its extraction, under signoff/bias_gen.toml), enabled, from an
* ideal 20 uA reference. VBN feeds the VBN diode and its RS as lo_buffer has
* them, through a 0 V probe; VGCM, VLOCM, VBP, VBB and VOCMREF drive only
* gates in the mixer, so they are left unloaded at DC.
VDD vdd 0 {vdd}
IREF vdd iref 20u
xbias vdd 0 iref vgcm vlocm vbn vbp vocmref vbb vdd 0 bias_gen
VPRB vbn vbn_d 0
XRS vbn_d d10 0 rppd w=0.5u l=12u b=0
XM10 d10 vbn_d 0 0 sg13_lv_nmos w=4u l=1u ng=1
.control
op
let vbn_ua = 1e6 * i(vprb)
let twin_ratio = (v(xbias.sa) - v(xbias.vl)) / (v(xbias.sa) - v(xbias.cmb))
echo "vbn_ua = $&vbn_ua"
echo "vocmref_v = $&v(vocmref)"
echo "vbp_v = $&v(vbp)"
echo "vgcm_v = $&v(vgcm)"
echo "vlocm_v = $&v(vlocm)"
echo "vbb_v = $&v(vbb)"
echo "vbn_v = $&v(vbn)"
echo "twin_ratio = $&twin_ratio"
.endc
.end
