* lo_buffer: resistively loaded CML stage that drives the quad gates.
* DC-coupled: its load sets the quad gate common mode VDD - I_T*R_L/2, and a
* common-mode clamp pulls it lower where the supply and the corner leave the
* M1 + quad stack more room than it needs.
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON EN ENB
*
* Loads
* R_L = 860 Ohm (rppd 1u x 3.05u), about 2.5 X_C of the ~0.2 pF a side that
* the half-width quad, the LO wiring and the clamp's sinks present.
* I_T*R_L/2 = 0.43 V puts the quad gate CM 40 mV lower than the unbled
* buffer did, which the quad's headroom and IIP3 at ss_cold need
* (doc/notes/current-bleeding.md).
XRL1 VDD LOP VSS rppd w=1u l=3.05u b=0
XRL2 VDD LON VSS rppd w=1u l=3.05u b=0
*
* Pair
* 20u x 0.13u (4 fingers of 5u), 25 uA/um at the balanced point, near the
* VLOCM replica's 22.5 uA/um. LPG drives LON (inverting stage), LNG drives LOP.
XM1 LON LPG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 LOP LNG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
*
* Tail
* 1.0 mA = 50 units of the 4u x 1u VBN diode in bias_gen (20 uA), so that the
* ratio holds without a narrow-width error. V_DS = TAIL ~ 0.26-0.29 V, set
* by VLOCM.
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=200u l=1u ng=50
*
* Common-mode clamp
* At ff_cold (1.32 V) the unclamped CM left the on switch in triode at the
* LO peak (doc/notes/iip3-fast-corner-headroom.md). The clamp sinks current
* from both outputs where the static common-source voltage would rise above
* about 0.3 V, and leaves the slow corners at 1.08 V alone.
* Replica of one side: R_R = 19.4 kOhm (rppd 0.5u x 37.4u) at one VBN unit,
* I_R*R_R = I_T*R_L/2, so CMR = VDD - I_T*R_L/2 less the clamp's own drop.
XRR SR CMR VSS rppd w=0.5u l=37.23u b=0
* MQS: a quad finger at the quad's density at the balanced LO (5 uA/um),
* diode from CMR: CSS is the static common-source voltage. MQB: a VBN unit.
XMQS CMR CMR CSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB CSS VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* MX senses CSS and pulls I_C from CMR. 2u x 1u puts its knee in weak
* inversion, where its threshold follows the NMOS V_T as M1's need of V_DS
* does. The loop CMR -> CSS -> MX has a gain of up to ~5 and no capacitor.
XMX CMR CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MX2 copies I_C into the PMOS mirror MPX:MPY = 1:4, MD to the sinks 1:5:
* each output sinks ~20 I_C, R_R/R_L = 22.6 times the replica's current,
* so the buffer's CM moves with the replica's.
XMX2 PX CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMPX PX PX VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMPY VXN PX VDD VDD sg13_lv_pmos w=32u l=1u ng=4
* Sinks: five 1u x 0.13u fingers a side keep the LO lines' load small
* (doc/notes/lo-clamp-sink-capacitance.md). VXN sees the LO only in common
* mode.
XMD VXN VXN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSP LOP VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMSN LON VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
*
* Power-down switches
* R_R opened at its VDD end, matched with the twin's in bias_gen, and CSS
* pulled down, so that the clamp stays off with VBN at VSS.
XSRR SR ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3
XSCS CSS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* PX to VDD: MX2 leaks about 1 nA, which the mirrors would bring to the sinks 20-fold.
XSPX PX EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lo_buffer
