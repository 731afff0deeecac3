core: the drawn mixer core alone downconverts 2.44 GHz to 20 MHz
* mixer_core (its extraction, under signoff/core.toml) biased as in the
* mixer: the schematic bias_gen sets VGCM, VBP and VBB from a 20 uA reference,
* the schematic cmfb holds the output common mode at VOCMREF through PCM,
* and the schematic rf_input couples the RF pins to the gates. Without the
* CMFB the outputs would sit on about 5 kOhm of common-mode resistance, and
* a 2 % current error would move them 150 mV (design review DR-16).
* The LO buffer is not in this bench: each quad gate is driven through
* 620 Ohm, the buffer's own output impedance at 2.42 GHz: 623 Ohm at -10 deg
* a side (R_L = 860 Ohm in parallel with the rest of the buffer), from an
* .ac run of the schematic lo_buffer at tt with the quad removed and a
* differential test current into LOP/LON. The common mode is
* the buffer's VDD - 0.43 V. The EMF of 0.3 V a side gives 0.42 V
* differential peak at the quad gates at tt; the buffer itself gave 0.40 V
* there in the whole mixer's conversion bench on the extracted core.
* RF at -40 dBm available from 2 x 50 Ohm; 1 pF on each output. The
* transient starts from the converged operating point and runs 250 ns;
* fagim.core_gain takes the figures from the last 50 ns after the common
* mode has settled.
.include ../cells/bias_gen.spice
.include ../cells/cmfb.spice
.include ../cells/rf_input.spice
.param lo_cm = {vdd - 0.43}
VDD vdd 0 {vdd}
IREF vdd iref 20u
* enabled: EN on VDD, ENB on VSS
xbias vdd 0 iref vgcm vlocm vbn vbp vocmref vbb vdd 0 bias_gen
xcmfb vdd 0 vocm vocmref vbn pcm vdd cmfb
* the VBN diode of lo_buffer, which sets the CMFB tail
XRS vbn d10 0 rppd w=0.5u l=12u b=0
XM10 d10 vbn 0 0 sg13_lv_nmos w=4u l=1u ng=1
xrfin rfp rfn gp gn vgcm 0 rf_input
xcore vdd 0 gp gn lop lon ifp ifn vbp pcm vocm vbb mixer_core
CLP ifp 0 1p
CLN ifn 0 1p
VRP rfp_s 0 dc 0 sin(0 4.472m 2.44g)
VRN rfn_s 0 dc 0 sin(0 -4.472m 2.44g)
RRP rfp_s rfp 50
RRN rfn_s rfn 50
VLP lop_s 0 dc {lo_cm} sin({lo_cm} 0.3 2.42g)
VLN lon_s 0 dc {lo_cm} sin({lo_cm} -0.3 2.42g)
RLP lop_s lop 620
RLN lon_s lon 620
.save v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon) v(pcm) v(vocm) v(vocmref)
.control
op
tran 10p 250n 0 10p
wrdata core.dat v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon) v(pcm) v(vocm) v(vocmref)
.endc
.end
