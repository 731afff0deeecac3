* Bias generator: IREF mirrors, replicas and reference strings
.subckt bias_gen VDD VSS IREF VGCM VLOCM VBN VBP VOCMREF VBB EN ENB

* Reference mirror
* 4u/4u: the long channel keeps every copy within 2 % from V_DS 0.25 to 0.7 V,
* where the kit's NMOS at 1u drift 10 %.
XM0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XM1 PB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1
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
XRA SA VL VSS rppd w=0.5u l=30.33u b=0
XRC VL CMB VSS rppd w=0.5u l=6.6u b=0
* as MQS, MQB and MX in lo_buffer
XMQS2 CMB CMB CSB VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB2 CSB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMXB CMB CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* Output common-mode reference
* RO1 + RO2 21.8 kOhm at 20 uA: VOCMREF = VDD - 0.44 V at tt, 20 mV above the
* middle of the output window for the quad's headroom at ss_cold.
* RO1 = R_R/2, so MXO's copy of the clamp current moves VOCMREF half as far
* as the quad gate CM.
XRO1 SO TAPO VSS rppd w=0.5u l=18.43u b=0
XRO2 TAPO VOCMREF VSS rppd w=0.5u l=23.4u b=0
XMXO TAPO CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM3 VOCMREF NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1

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
* 4.69u/4u: 1.17 x IREF
XM2 VBP NG VSS VSS sg13_lv_nmos w=4.69u l=4u ng=1

* LO pair bias VLOCM
XM6 VLOCM PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8
* 0.89u/0.13u at 22.5 uA/um, near the 20u pair's density
XM9 VLOCM VLOCM NL VSS sg13_lv_nmos w=0.89u l=0.13u ng=1
* 12.8 kOhm: NL ~ 0.26 V, the LO tail's V_DS, 59-106 mV above its V_DSsat
XR1 NL VSS VSS rppd w=0.5u l=25u b=0

* Bleeder bias VBB
* one 2u/1u bleeder unit as a diode at 20 uA
XMB1 VBB VBB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB2 VBB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1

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
.ends bias_gen
