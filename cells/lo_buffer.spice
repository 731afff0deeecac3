* lo_buffer: resistively loaded CML stage that drives the quad gates,
* DC-coupled: its load sets the quad gate common mode VDD - I_T*R_L/2, and a
* common-mode clamp pulls it lower where the supply and the corner leave the
* M1 + quad stack more room than it needs. Supply current 2.08 mA at tt,
* 1.65-2.72 mA over the corners and crossings, against 1.79 mA before the
* clamp (.op of the test bed with a 0 V probe in the buffer's supply).
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON
* R_L = 430 Ohm (rppd w = 2u, l = 3.05u; 389-471 Ohm over the corners),
* 2.75 X_C of the ~0.42 pF per side that it drives. I_T*R_L/2 = 0.39 V puts
* the quad gate CM at VDD - 0.39 V, 40 mV under the plan's VDD - 0.35 V:
* conversion runs with 390 Ohm against 430 Ohm (0.49 pF LO coupling) gave
* gain 12.11 -> 12.28 dB at tt and 9.66 -> 9.90 dB at ff/85 C/1.08 V, the
* headroom window there 69 -> 89 mV, while the common-source node at the LO
* crossing stays at M1's V_DSsat at ss_cold (0.18 V).
XRL1 VDD LOP VSS rppd w=1u l=3.05u b=0
XRL2 VDD LON VSS rppd w=1u l=3.05u b=0
* Pair: W = 40u, L = 0.13u (8 fingers of 5u), 22 uA/um at the balanced
* point: V_GS 0.61 V at tt against 0.69 V for 20u, so that VLOCM stays
* 0.14 V under VDD at ss_cold (1.08 V) with the tail saturated, and the
* pair steers more of the tail with 0.27 V diff peak at its gates.
* LPG drives LON (inverting stage), LNG drives LOP.
XM1 LON LPG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 LOP LNG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
* Tail: 1.8 mA = 90 x the 20 uA VBN diode in bias_gen (W = 4u, L = 1u):
* 90 fingers of that same 4u x 1u unit, so that the ratio holds without a
* narrow-width error (a 10u finger carries 9-16 % more per um than a 4u
* one). V_DS = TAIL ~ 0.26-0.29 V, 46-116 mV above the model's V_DSsat
* over the corners (VLOCM sets it).
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=180u l=1u ng=45
*
* Common-mode clamp. VDD - I_T*R_L/2 follows the supply, while the stack
* under the quad needs a gate CM of only about V_GS,quad + 0.3 V. At ff_cold
* (1.32 V) the unclamped CM left M1 0.49 V of V_DS at the LO crossing and
* the on switch in triode at the LO peak: IIP3 -7.85 dBm
* (doc/notes/iip3-fast-corner-headroom.md). The clamp sinks current from
* both outputs where the static common-source voltage would rise above
* about 0.3 V, so that the excess supply goes to the quad and the loads,
* and leaves the slow corners at 1.08 V alone. Operating point (bias_op of
* make crossings, doc/runs/crossings.txt) against the previous tree: gate
* CM 51 mV lower at tt, 140 mV at ff_cold, 105 mV at ff_cold with wcs
* passives, 78 mV at ff/85 C/1.08 V, 26 mV at ss/-20 C/1.32 V, 0-20 mV at
* the slow corners at 1.08 V.
* Replica of one side: R_R = 45 R_L (rppd w = 0.5u, l = 37.4u, 19.4 kOhm)
* at one VBN unit, I_T/90: CMR = VDD - I_T*R_L/2 - the clamp's own drop;
* it reads the buffer's CM within 12 mV wherever the clamp draws more than
* 1 uA, and 15-20 mV high at ss_hot and ss_cold, where it draws under
* 0.5 uA (bias_op).
XRR VDD CMR VSS rppd w=0.5u l=37.4u b=0
* MQS: quad finger at the quad's density at the balanced LO (20 uA in 4u,
* 5 uA/um), diode from CMR: CSS = CMR - V_GS,quad, the static
* common-source voltage, within 27 mV of the quad's own (bias_op). MQB: a
* VBN unit at V_DS = CSS, 0.2-0.36 V, near the tail's V_DS.
XMQS CMR CMR CSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB CSS VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* MX senses CSS and pulls I_C from CMR: the loop CMR -> CSS -> MX -> CMR
* has a gain of about gm_MX * R_R, up to ~5 at ff_cold, and no node in it
* but CMR and CSS, both without a capacitor of their own.
* W = 2u, L = 1u sets the knee in weak inversion, where its threshold
* follows the NMOS V_T as M1's need of V_DS does: I_C = 2.7 uA at tt
* (CSS 0.31 V), 8.6 uA at ff_cold (0.36 V), 4.8 uA at ff/85 C/1.08 V
* (0.28 V), 0.45 uA or less at the slow corners at 1.08 V (bias_op).
XMX CMR CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MX2 copies I_C (same gate, V_DS ~ 0.8 V like MX) into the PMOS mirror
* MPX:MPY = 1:8, so the sink master MD runs at 8 I_C (up to ~70 uA at
* ff_cold) and the sinks can be small.
XMX2 PX CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMPX PX PX VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMPY VXN PX VDD VDD sg13_lv_pmos w=32u l=1u ng=4
* Sinks: MD (1u x 0.13u) to 5 fingers of the same unit at each output,
* 1:5, so each output carries 42-47 I_C where the clamp acts (bias_op;
* R_R/R_L = 45) and the buffer's CM moves with its replica. Five 1u
* fingers at L = 0.13u keep the LO lines' load small: 36u x 0.2u sinks cost
* 5 % of the LO swing and 0.1-0.2 dB of gain
* (doc/notes/lo-clamp-sink-capacitance.md). The gate line VXN sees the LO
* only in common mode. 2 x 0.12 mA at tt, 2 x 0.36 mA at ff_cold.
XMD VXN VXN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMSP LOP VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMSN LON VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
.ends lo_buffer
