* Bias generator: IREF mirrors, replicas and reference strings
.subckt bias_gen VDD VSS IREF VGCM VLOCM VBN VBP VOCMREF VBB EN ENB

* Reference mirror
* 4u/4u: the long channel keeps every copy within 2 % from V_DS 0.25 to 0.7 V,
* where the kit's NMOS at 1u drift 10 %. Two 2u fingers each, so the array
* can be drawn in common centroid.
XM0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=2
XM1 PB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=2
* 8 x 8u/1u at 20 uA, IC ~ 1.3: its copies saturate at V_SD ~ 0.12 V, which
* VLOCM's feed has at the slow corners.
XM4 PB PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8

* LO tail reference feed
* 60u rather than 64u offsets the 0.37 V higher V_SD than the PB diode's, so
* the VBN diode (in lo_buffer, beside the tail) gets 19.9 uA.
XM11 VBN PB VDD VDD sg13_lv_pmos w=60u l=1u ng=8

* LO common-mode twin
* A device-for-device twin of lo_buffer's replica and clamp. RA + RC is
* 22.6 R_L at one VBN unit, so CMB is the quad gate CM. RC lifts VL by 70 mV,
* the rise of the mean common-source voltage with the LO running.
* 11 matched units of 3.13u: each unit adds 140 Ohm of heads, so the units
* are shorter than 1/11 of the old 36.93u to keep the string's 19.0 kOhm.
* RA is 9 units, RC 2.
XRA1 SA A1 VSS rppd w=0.5u l=3.13u b=0
XRA2 A1 A2 VSS rppd w=0.5u l=3.13u b=0
XRA3 A2 A3 VSS rppd w=0.5u l=3.13u b=0
XRA4 A3 A4 VSS rppd w=0.5u l=3.13u b=0
XRA5 A4 A5 VSS rppd w=0.5u l=3.13u b=0
XRA6 A5 A6 VSS rppd w=0.5u l=3.13u b=0
XRA7 A6 A7 VSS rppd w=0.5u l=3.13u b=0
XRA8 A7 A8 VSS rppd w=0.5u l=3.13u b=0
XRA9 A8 VL VSS rppd w=0.5u l=3.13u b=0
XRC1 VL C1 VSS rppd w=0.5u l=3.13u b=0
XRC2 C1 CMB VSS rppd w=0.5u l=3.13u b=0
* as MQS, MQB and MX in lo_buffer
XMQS2 CMB CMB CSB VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB2 CSB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMXB CMB CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* Output common-mode reference
* RO1 + RO2 21.8 kOhm at 20 uA: VOCMREF = VDD - 0.44 V at tt, 20 mV above the
* middle of the output window for the quad's headroom at ss_cold.
* RO1 = R_R/2, so MXO's copy of the clamp current moves VOCMREF half as far
* as the quad gate CM.
* 9 matched units of 4.435u (21.5 kOhm with their heads): RO1 is 4 units,
* RO2 5.
XRO11 SO O1 VSS rppd w=0.5u l=4.435u b=0
XRO12 O1 O2 VSS rppd w=0.5u l=4.435u b=0
XRO13 O2 O3 VSS rppd w=0.5u l=4.435u b=0
XRO14 O3 TAPO VSS rppd w=0.5u l=4.435u b=0
XRO21 TAPO P1 VSS rppd w=0.5u l=4.435u b=0
XRO22 P1 P2 VSS rppd w=0.5u l=4.435u b=0
XRO23 P2 P3 VSS rppd w=0.5u l=4.435u b=0
XRO24 P3 P4 VSS rppd w=0.5u l=4.435u b=0
XRO25 P4 VOCMREF VSS rppd w=0.5u l=4.435u b=0
XMXO TAPO CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM3 VOCMREF NG VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* Transconductor bias VGCM
* 16 x 8u/1u, 2 x PB: 40 uA into a replica of the M1 + quad stack, 1/18.9 of
* one side. The node needs no compensation (no impedance peak to 20 GHz).
XM5 VGCM PB VDD VDD sg13_lv_pmos w=128u l=1u ng=16
* one 7.5u/0.2u quad finger with its gate at VL, so M7 sits at M1's mean V_DS
XMQ VGCM VL CSR VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
* 4u/0.2u at 10 uA/um: a narrow finger carries more per um than M1's 7.5u
* ones, and 4u gives M1 0.74 mA at tt.
XM7 CSR VGCM VSS VSS sg13_lv_nmos w=4u l=0.2u ng=1

* Fixed load bias VBP
* two fixed-load fingers (8u/2u) at 24 uA: the 24 fingers a side carry
* 0.29 mA, 75 % of the loads' half of M1's current
XM8 VBP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* 4.69u/4u: 1.17 x IREF, in two fingers as the units
XM2 VBP NG VSS VSS sg13_lv_nmos w=4.69u l=4u ng=2

* LO pair bias VLOCM
XM6 VLOCM PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8
* 0.89u/0.13u at 22.5 uA/um, near the 20u pair's density
XM9 VLOCM VLOCM NL VSS sg13_lv_nmos w=0.89u l=0.13u ng=1
* 12.8 kOhm: NL ~ 0.26 V, the LO tail's V_DS, 59-106 mV above its V_DSsat
XR1 NL VSS VSS rppd w=0.5u l=25u b=0

* Bleeder bias VBB
* one 2u/1u bleeder unit as a diode at 20 uA
XMB1 VBB VBB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB2 VBB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* Power-down switches
* Transmission gate from the IREF diode to the mirrors' gate line, so an
* external reference that keeps running still sees its diode while off.
* 2u/0.13u each: near threshold at 1.08 V, so both polarities are needed.
XSGN IREF EN NG VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSGP IREF ENB NG VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Pulls to the off rails, 1u wide: they carry only leakage. The NMOS pulls are
* 0.5u long to keep their leakage off the bias lines with EN high.
XSG0 NG ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSPB PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBB VBB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSGC VGCM ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSLO VLOCM ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* CSB low keeps the twin off with VBN at VSS (design review, DR-19)
XSCB CSB ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* Strings opened at their VDD ends, as R_R in lo_buffer. 3 x 8u/0.13u: about
* 90 Ohm, which RA and RO1 give back by 0.17u.
XSRA SA ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3
XSRO SO ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3

* Row-end dummies
* One finger at each row end, tied wholly to the column it abuts as
* layout/bias_gen.py draws it, so LVS drops it as shorted.

* IREF mirror array
* 2u x 4u, on the outer drains of each row (2.345u in M2's row)
XD1 IREF IREF IREF VSS sg13_lv_nmos w=2u l=4u ng=1
XD2 PB PB PB VSS sg13_lv_nmos w=2u l=4u ng=1
XD3 VOCMREF VOCMREF VOCMREF VSS sg13_lv_nmos w=2u l=4u ng=1
XD4 VBB VBB VBB VSS sg13_lv_nmos w=2u l=4u ng=1
XD5 VBP VBP VBP VSS sg13_lv_nmos w=2.345u l=4u ng=1
XD6 VBP VBP VBP VSS sg13_lv_nmos w=2.345u l=4u ng=1
XD7 VBB VBB VBB VSS sg13_lv_nmos w=2u l=4u ng=1
XD8 VOCMREF VOCMREF VOCMREF VSS sg13_lv_nmos w=2u l=4u ng=1
XD9 PB PB PB VSS sg13_lv_nmos w=2u l=4u ng=1
XD10 IREF IREF IREF VSS sg13_lv_nmos w=2u l=4u ng=1

* Twin and replicas
XD11 CMB CMB CMB VSS sg13_lv_nmos w=2u l=1u ng=1
XD12 TAPO TAPO TAPO VSS sg13_lv_nmos w=2u l=1u ng=1
XD13 CMB CMB CMB VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD14 CSB CSB CSB VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD15 CSB CSB CSB VSS sg13_lv_nmos w=4u l=1u ng=1
XD16 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XD17 VGCM VGCM VGCM VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD18 CSR CSR CSR VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD19 CSR CSR CSR VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD20 VSS VSS VSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
XD21 VLOCM VLOCM VLOCM VSS sg13_lv_nmos w=0.89u l=0.13u ng=1
XD22 NL NL NL VSS sg13_lv_nmos w=0.89u l=0.13u ng=1

* NMOS switches
XD23 IREF IREF IREF VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD24 NG NG NG VSS sg13_lv_nmos w=2u l=0.13u ng=1
XD25 NG NG NG VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD26 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD27 VBN VBN VBN VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD28 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD29 VGCM VGCM VGCM VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD30 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD31 VLOCM VLOCM VLOCM VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD32 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD33 CSB CSB CSB VSS sg13_lv_nmos w=1u l=0.5u ng=1
XD34 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* PMOS mirrors
* 8u x 1u on VDD, two rows; then XM11's, XM8's and XMB1's rows
XD35 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD36 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD37 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD38 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD39 VDD VDD VDD VDD sg13_lv_pmos w=7.5u l=1u ng=1
XD40 VDD VDD VDD VDD sg13_lv_pmos w=7.5u l=1u ng=1
XD41 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD42 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD43 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD44 VBB VBB VBB VDD sg13_lv_pmos w=2u l=1u ng=1

* PMOS switches
XD45 IREF IREF IREF VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD46 NG NG NG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XD47 PB PB PB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD48 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD49 VBP VBP VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD50 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD51 VBB VBB VBB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD52 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XD53 SA SA SA VDD sg13_lv_pmos w=8u l=0.13u ng=1
XD54 SO SO SO VDD sg13_lv_pmos w=8u l=0.13u ng=1
.ends bias_gen
