* bias_gen: mirrors the bench reference current IREF (20 uA into IREF) and
* sets the gate and LO common modes and the load biases through replicas.
* Every branch is fed by a mirror of IREF: no self-biased loop, so no
* start-up circuit; the clamp twin (MXB) is a local negative-feedback loop
* with one operating point (I_C = 0 where the supply leaves no excess).
* The kit's NMOS at L = 1u carry ~10 % more at V_DS 0.7 V than at 0.4 V,
* so the IREF mirror uses L = 4u (within 2 % from 0.25 to 0.7 V) and the
* VBN diode sits at the LO tail's V_DS. PMOS fingers are at
* most 8u: the kit's model gives one 32u finger about the V_SG of an 8u one.
* Supply current 173 uA at tt before the VBB diode, which adds a 20 uA copy
* of IREF (.op of the test bed with a 0 V probe in bias_gen's supply; IREF's
* own 20 uA not counted).
.subckt bias_gen VDD VSS IREF VGCM VLOCM VBN VBP VOCMREF VBB EN ENB
*
* Reference. IREF diode W = 4u, L = 4u (V_GS ~ 0.55 V); its copies match it
* within 2 % from V_DS 0.25 to 0.7 V.
XM0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* 20 uA into the PMOS diode PB.
XM1 PB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* PB diode: W = 64u (8 fingers of 8u), L = 1u, IC ~ 1.3 at 20 uA, so that
* its copies saturate at V_SD ~ 0.12 V (the VLOCM source has 0.11-0.14 V at
* the slow corners at 1.08 V).
XM4 PB PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8
*
* VBN: 20 uA into a diode of the 4u x 1u unit that the LO tail (50 fingers)
* and the CMFB tail (1 finger) copy. 60u, not 64u: its V_SD (0.78 V at tt)
* is 0.37 V above the PB diode's, which adds ~6 %; 60u gives 19.9 uA and a
* 0.99 mA tail at tt (0.92-1.04 mA at the four corners, run A's netlists).
XM11 VBN PB VDD VDD sg13_lv_pmos w=60u l=1u ng=8
* RS = 6.2 kOhm at 20 uA puts the diode's drain 0.125 V under its gate, at
* ~0.29 V: the LO tail's V_DS, so that the 90:1 ratio holds at L = 1u.
XRS VBN D10 VSS rppd w=0.5u l=12u b=0
XM10 D10 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
*
* LO common-mode replica VL: a twin of the LO buffer's replica and clamp
* (lo_buffer), so that VL and VOCMREF follow the clamped quad gate CM.
* RA + RC = 19.4 kOhm = 22.6 R_L at one VBN unit (I_T/50, at V_DS = CSB
* like the tail's): CMB = VDD - I_T*R_L/2, the quad gate CM; CMB equals the
* buffer's replica CMR within 1 mV over the corners and crossings
* (bias_op of make crossings, doc/runs/crossings.txt).
* VL sits RC*20 uA = 0.07 V above it: the rise of the mean common-source
* voltage that the running LO adds (0.057-0.078 V over the corners in
* conversion runs), so that the M1 replica below sits at M1's mean V_DS.
* rppd like R_L, so VL follows R_L over the corners.
XRA SA VL VSS rppd w=0.5u l=30.33u b=0
XRC VL CMB VSS rppd w=0.5u l=6.6u b=0
* MQS2, MQB2, MXB: the clamp of lo_buffer, device for device (MQS, MQB,
* MX): CSB = CMB - V_GS,quad, and MXB pulls I_C through RA + RC.
XMQS2 CMB CMB CSB VSS sg13_lv_nmos w=4u l=0.2u ng=1
XMQB2 CSB VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMXB CMB CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
*
* VOCMREF: a string of its own at 20 uA, RO1 + RO2 = 21.8 kOhm:
* VOCMREF = VDD - 0.44 V at tt where the clamp is off, 20 mV above the
* middle of the window because the quad's headroom sets IIP3 at ss_cold.
* MXO copies I_C into the tap between RO1 and RO2; RO1 = R_R/2 = 9.7 kOhm,
* so VOCMREF moves half as far as the quad gate CM: the window's lower
* edge (the quad at the LO peak) moves with the gate CM and its upper edge
* (the loads) with VDD (doc/notes/iip3-fast-corner-headroom.md).
XRO1 SO TAPO VSS rppd w=0.5u l=18.43u b=0
XRO2 TAPO VOCMREF VSS rppd w=0.5u l=23.4u b=0
XMXO TAPO CSB VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM3 VOCMREF NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1
*
* VGCM: a replica of the M1 + quad stack, at 40 uA (1/18.9 of one side).
* M5 (2 x PB, 16 fingers of 8u) feeds 40 uA into VGCM, the top of the stack
* and the gate of the M1 replica M7 (a cascoded diode). It needs no
* compensation: an .ac of the VGCM node's impedance falls monotonically from
* 2.2 kOhm at 1 MHz, with no peak up to 20 GHz (tt, ff_cold, ss_cold).
XM5 VGCM PB VDD VDD sg13_lv_pmos w=128u l=1u ng=16
* MQ: one 7.5u x 0.2u quad finger (5.3 uA/um, the quad's 5 uA/um at the
* crossing), gate at VL: holds M7's drain at M1's mean V_DS. Where the fast
* corners leave MQ in triode (VL - V_GS,q above VGCM), M7 sits at
* V_DS ~ V_GS, where M1 then sits too (0.51 V at ff_cold before the LO
* clamp; the static common-source voltage there is now 0.39 V, bias_op).
XMQ VGCM VL CSR VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
* M7: the M1 replica, one finger W = 4u, L = 0.2u (M1's L). 40 uA / 4u =
* 10 uA/um against M1's 12.5 uA/um: the narrow finger carries more per um
* than M1's 7.5u fingers (3.2u gave 0.955 mA in M1). With 4u, M1 takes
* 0.744 mA at the operating point at tt (conversion bench, op).
XM7 CSR VGCM VSS VSS sg13_lv_nmos w=4u l=0.2u ng=1
*
* VBP: M8 is two 8u x 2u fingers of the fixed load (24 such fingers a side)
* at 24 uA: 24 x 12 uA = 0.29 mA, 75 % of the half of M1's current that
* the loads carry. The fixed load sits at V_SD ~ 0.45 V against the
* replica's 0.6 V and carries slightly less.
XM8 VBP VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2
* M2: 24 uA = 1.17 x IREF (W = 4.69u, L = 4u).
XM2 VBP NG VSS VSS sg13_lv_nmos w=4.69u l=4u ng=1
*
* VLOCM: a replica of one buffer pair device over a resistor.
* M6 (PB copy) feeds 20 uA into M9 (W = 0.89u, L = 0.13u, 22.5 uA/um
* against the 20u pair's 25 uA/um at the crossing), over R1 = 12.8 kOhm
* (NL ~ 0.26 V, with the pair's body effect). The LO tail gets
* V_DS = 0.26-0.28 V, 59-106 mV above its V_DSsat over the four corners
* (least at ss_hot; .op of run A's netlists).
XM6 VLOCM PB VDD VDD sg13_lv_pmos w=64u l=1u ng=8
XM9 VLOCM VLOCM NL VSS sg13_lv_nmos w=0.89u l=0.13u ng=1
XR1 NL VSS VSS rppd w=0.5u l=25u b=0
*
* VBB: one 2u x 1u unit of the bleeders (14 a side in gm) as a diode at
* 20 uA, a copy of IREF. VBB sits 0.23 V above VSS at ss_cold, where MB2
* carries 8 % less than IREF; the steered loads and bleeders take it up.
XMB1 VBB VBB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XMB2 VBB NG VSS VSS sg13_lv_nmos w=4u l=4u ng=1
*
* Power-down switches
* Gate line of the IREF mirrors: a transmission gate from the diode, so
* that the pin keeps its diode while off, and a pull-down.
XSGN IREF EN NG VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSGP IREF ENB NG VDD sg13_lv_pmos w=2u l=0.13u ng=1
XSG0 NG ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* Mirror and bias lines to their off rails.
XSPB PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBP VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBB VBB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSBN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSGC VGCM ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSLO VLOCM ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSCB CSB ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* Strings opened at their VDD ends, as R_R in lo_buffer.
XSRA SA ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3
XSRO SO ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=3
.ends bias_gen
