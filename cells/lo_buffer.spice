* lo_buffer: resistively loaded CML stage that drives the quad gates,
* DC-coupled: its load sets the quad gate common mode VDD - I_T*R_L/2.
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON
* R_L = 430 Ohm (rppd w = 2u, l = 3.05u; 389-471 Ohm over the corners),
* 2.75 X_C of the ~0.42 pF per side that it drives. I_T*R_L/2 = 0.39 V puts
* the quad gate CM at VDD - 0.39 V, 40 mV under the plan's VDD - 0.35 V:
* conversion runs with 390 Ohm against 430 Ohm (0.49 pF LO coupling) gave
* gain 12.11 -> 12.28 dB at tt and 9.66 -> 9.90 dB at ff/85 C/1.08 V, the
* headroom window there 69 -> 89 mV, while the common-source node at the LO
* crossing stays at M1's V_DSsat at ss_cold (0.18 V).
XRL1 VDD LOP VSS rppd w=2u l=3.05u b=0
XRL2 VDD LON VSS rppd w=2u l=3.05u b=0
* Pair: W = 40u, L = 0.13u (8 fingers of 5u), 22 uA/um at the balanced
* point: V_GS 0.61 V at tt against 0.69 V for 20u, so that VLOCM stays
* 0.14 V under VDD at ss_cold (1.08 V) with the tail saturated, and the
* pair steers more of the tail with 0.27 V diff peak at its gates.
* LPG drives LON (inverting stage), LNG drives LOP.
XM1 LON LPG TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM2 LOP LNG TAIL VSS sg13_lv_nmos w=40u l=0.13u ng=8
* Tail: 1.8 mA = 90 x the 20 uA VBN diode in bias_gen (W = 4u, L = 1u):
* 90 fingers of that same 4u x 1u unit, so that the ratio holds without a
* narrow-width error (a 10u finger carries 9-16 % more per um than a 4u
* one). V_DS = TAIL ~ 0.26-0.29 V, 46-116 mV above the model's V_DSsat
* over the corners (VLOCM sets it).
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=360u l=1u ng=90
.ends lo_buffer
