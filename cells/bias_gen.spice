* bias_gen: mirrors the bench reference current IREF (20 uA into IREF) and
* sets the gate and LO common modes and the load biases through replicas.
.subckt bias_gen VDD VSS IREF VGCM VLOCM VBN VBP VOCMREF
* IREF diode: W = 4u, L = 1u (the unit NMOS of every mirror here).
XM0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* NMOS copy of IREF (1:1) into the PMOS diode PB.
XM1 PB IREF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* VBN diode, fed from PB: a second NMOS diode, so that the long VBN line to
* the tails hangs on a node of its own and not on the IREF pin.
XM10 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM11 VBN PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* NMOS copies (1:1) that sink 20 uA from the VBP replica and the VOCMREF
* resistor.
XM2 VBP VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM3 VOCMREF VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* PMOS diode and copies (1:1) that source 20 uA into the M1 and LO-pair replicas.
XM4 PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM5 VGCM PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM6 VLOCM PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* M1 replica: 1/37.4 of M1 (W = 1.07u, L = 0.13u) at 20 uA -> 0.75 mA in M1.
XM7 VGCM VGCM VSS VSS sg13_lv_nmos w=1.07u l=0.13u ng=1
* Fixed-load replica: 1/28.1 of a fixed load PMOS (W = 6.83u, L = 1u) at
* 20 uA -> 0.5625 mA = 75 % of 0.75 mA in each fixed load.
XM8 VBP VBP VDD VDD sg13_lv_pmos w=6.83u l=1u ng=1
* LO-pair replica: 1/45 of a buffer pair device (W = 0.44u, L = 0.13u) at
* 20 uA (= 0.9 mA / 45), over 10 kOhm (0.2 V) for the tail's headroom.
XM9 VLOCM VLOCM NL VSS sg13_lv_nmos w=0.44u l=0.13u ng=1
XR1 NL VSS VSS rppd w=0.5u l=19u b=0
* VOCMREF: VDD - 20 uA * 22 kOhm = VDD - 0.44 V, mid-window at tt.
XR2 VDD VOCMREF VSS rppd w=0.5u l=42u b=0
.ends bias_gen
