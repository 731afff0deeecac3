cmfb: the drawn CMFB amplifier alone, VOCM to PCM at the mixer's operating point
* cmfb (its extraction, under signoff/cmfb.toml) biased as in the mixer: the
* schematic bias_gen sets VOCMREF from a 20 uA reference, and the VBN diode
* of lo_buffer with its RS sets the tail. PCM drives what it drives in the
* mixer, the steered loads and bleeders of the schematic core, with the top's
* 20 fF wiring estimate. LB closes the common-mode loop at DC, so the
* operating point is the mixer's own (PCM where the core needs it), and
* opens it above 1 Hz, where CB brings the test signal onto VOCM. The gain
* is read at 10 Hz. The RF pins sit on 50 Ohm, the quad gates at the LO
* buffer's DC common mode, and each output on 1 pF.
.include ../cells/bias_gen.spice
.include ../cells/mixer_core.spice
.include ../cells/rf_input.spice
.param lo_cm = {vdd - 0.43}
VDD vdd 0 {vdd}
IREF vdd iref 20u
* enabled: EN on VDD, ENB on VSS
xbias vdd 0 iref vgcm vlocm vbn vbp vocmref vbb vdd 0 bias_gen
XRS vbn d10 0 rppd w=0.5u l=12u b=0
XM10 d10 vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1
xdut vdd 0 vin vocmref vbn pcm vdd cmfb
CWPCM pcm 0 20f

* DC loop, AC input
LB vocm vin 1G
CB vin vac 1
VAC vac 0 dc 0 ac 1

xrfin rfp rfn gp gn vgcm 0 rf_input
xcore vdd 0 gp gn lop lon ifp ifn vbp pcm vocm vbb mixer_core
RRP rfp 0 50
RRN rfn 0 50
VLP lop 0 {lo_cm}
VLN lon 0 {lo_cm}
CLP ifp 0 1p
CLN ifn 0 1p
.save v(pcm) v(vin) v(vocm) v(vocmref)
.control
op
let pcm_v = v(pcm)
let vocm_err_mv = 1000 * (v(vocm) - v(vocmref))
echo "pcm_v = $&pcm_v"
echo "vocm_err_mv = $&vocm_err_mv"
ac dec 20 10 10g
let gain_db = db(v(pcm) / v(vin))
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
