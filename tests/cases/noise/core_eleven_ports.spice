* mixer_core as core_fingers.spice without the bleeders and without the
* port VBB: 11 ports, one short of the instance in cells/fagim.spice.
.subckt mixer_core VDD VSS GP GN LOP LON OUTP OUTN VBP PCM VOCM
* gm: two fingers each, the second listed source first
X0 CSP GP VSS VSS sg13_lv_nmos w=7.5u l=0.2u
X1 VSS GP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X2 CSN GN VSS VSS sg13_lv_nmos w=7.5u l=0.2u
X3 VSS GN CSN VSS sg13_lv_nmos w=7.5u l=0.2u
* quad: the switch OUTP-LOP-CSP in 10 fingers, the others in two
X4 OUTP LOP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X5 CSP LOP OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
X6 OUTP LOP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X7 CSP LOP OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
X8 OUTP LOP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X9 CSP LOP OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
X10 OUTP LOP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X11 CSP LOP OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
X12 OUTP LOP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X13 CSP LOP OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
X14 OUTN LON CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X15 CSP LON OUTN VSS sg13_lv_nmos w=7.5u l=0.2u
X16 OUTN LOP CSN VSS sg13_lv_nmos w=7.5u l=0.2u
X17 CSN LOP OUTN VSS sg13_lv_nmos w=7.5u l=0.2u
X18 OUTP LON CSN VSS sg13_lv_nmos w=7.5u l=0.2u
X19 CSN LON OUTP VSS sg13_lv_nmos w=7.5u l=0.2u
* loads: fixed and steered, two fingers each side
X20 OUTP VBP VDD VDD sg13_lv_pmos w=8u l=1u
X21 VDD VBP OUTP VDD sg13_lv_pmos w=8u l=1u
X22 OUTN VBP VDD VDD sg13_lv_pmos w=8u l=1u
X23 VDD VBP OUTN VDD sg13_lv_pmos w=8u l=1u
X24 OUTP PCM VDD VDD sg13_lv_pmos w=8u l=1u
X25 OUTN PCM VDD VDD sg13_lv_pmos w=8u l=1u
* dummies
X26 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u
X27 CSP CSP CSP VSS sg13_lv_nmos w=7.5u l=0.2u
X28 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u
* R_D halves, the second listed from the centre tap
X29 OUTP VOCM VDD rppd w=1u l=5.4u b=0
X30 VOCM OUTN VDD rppd w=1u l=5.4u b=0
* wiring capacitance
C0 CSP VSS 7.5f
C1 CSN VSS 7.4f
C2 OUTP VSS 21f
C3 CSP LOP 1.1f
* a floating conductor (a resistor's body) and the open that keeps it defined
C4 OUTP body 0.09f
Rfloat0 body 0 1e15
.ends mixer_core
