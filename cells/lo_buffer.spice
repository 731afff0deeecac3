* LO buffer: resistively loaded CML stage with a common-mode clamp
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON EN ENB

* Loads
* R_L 860 Ohm, about 2.5 X_C of the ~0.2 pF a side at 2.42 GHz. DC-coupled:
* I_T R_L/2 = 0.43 V sets the quad gate CM.
XRL1 VDD LOP VSS rppd w=1u l=3.05u b=0
XRL2 VDD LON VSS rppd w=1u l=3.05u b=0

* Pair
* 4 x 5u/0.13u at 25 uA/um, near the VLOCM replica's density. LPG drives LON.
XM1 LON LPG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 LOP LNG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4

* Tail
* 50 units of the 4u/1u VBN diode: 1.0 mA, V_DS set by VLOCM
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=200u l=1u ng=50
* The VBN diode sits here, one unit of the tail's array, so the 50:1 copy is
* matched in one drawing. RS 6.2 kOhm puts its drain at the tail's V_DS
* (~0.29 V), so the ratio holds at L = 1u. Its current comes from bias_gen.
XRS VBN D10 VSS rppd w=0.5u l=12u b=0
XM10 D10 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* Common-mode clamp
* It sinks current from both outputs where the static common-source voltage
* would rise above about 0.3 V (fast corners, high supply) and stays off at
* the slow corners at 1.08 V.
* R_R 19.4 kOhm = 22.6 R_L at one VBN unit: a replica of one side's CM
XRR SR CMR VSS rppd w=0.5u l=37.23u b=0
* a quad finger at the quad's density: CSS is the static common-source voltage
XMQS CMR CMR CSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB CSS VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 2u/1u: the knee sits in weak inversion, where its threshold follows the
* NMOS V_T as M1's need of V_DS does. Loop gain up to ~5, no capacitor.
XMX CMR CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* MX's copy through 1:4 and 1:5 mirrors: each output sinks ~20 I_C, the R_R/R_L
* ratio, so the buffer's CM follows the replica's.
XMX2 PX CSS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMPX PX PX VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMPY VXN PX VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XMD VXN VXN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* five 1u/0.13u fingers a side keep the LO lines' load small
XMSP LOP VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5
XMSN LON VXN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=5

* Power-down switches
* R_R opened at its VDD end, matched with the twin's in bias_gen (3 x 8u/0.13u,
* about 90 Ohm, given back by 0.17u of R_R), and CSS pulled low: with VBN at
* VSS the clamp would otherwise turn fully on (design review, DR-19).
XSRR SR ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3
XSCS CSS ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* PX to VDD: the mirrors would carry MX2's leakage to the sinks twentyfold
XSPX PX EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Row-end dummies
* One unit finger at each end of every drawn row, tied wholly to the column
* it abuts as layout/lo_buffer.py draws it, so LVS drops it as shorted.

* Tail array
* 4u x 1u: VSS at the outer ends, TAIL and D10 where the middle row breaks
* round XM10
XD1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD5 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD6 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD8 TAIL TAIL TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XD9 TAIL TAIL TAIL VSS sg13_lv_nmos w=4u l=1u ng=1
XD10 D10 D10 D10 VSS sg13_lv_nmos w=4u l=1u ng=1

* Pair rows
* 5u x 0.13u on the TAIL sources
XD11 TAIL TAIL TAIL VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD12 TAIL TAIL TAIL VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD13 TAIL TAIL TAIL VSS sg13_lv_nmos w=5u l=0.13u ng=1
XD14 TAIL TAIL TAIL VSS sg13_lv_nmos w=5u l=0.13u ng=1

* Sink row and XMD
* 1u x 0.13u, on the drains LOP and LON at the sink row's ends
XD15 LOP LOP LOP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD16 LON LON LON VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD17 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XD18 VXN VXN VXN VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Replica and clamp rows
XD19 CSS CSS CSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD20 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD21 CMR CMR CMR VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD22 CSS CSS CSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD23 CMR CMR CMR VSS sg13_lv_nmos w=2u l=1u ng=1
XD24 PX PX PX VSS sg13_lv_nmos w=2u l=1u ng=1
XD25 CSS CSS CSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD26 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* PMOS rows
XD27 PX PX PX VDD sg13_lv_pmos w=8u l=1u ng=1
XD28 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD29 VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XD30 SR SR SR VDD sg13_lv_pmos w=8u l=0.13u ng=1
XD31 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD32 PX PX PX VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends lo_buffer
