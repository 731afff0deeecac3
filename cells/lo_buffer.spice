* lo_buffer: resistively loaded CML stage that drives the quad gates,
* DC-coupled: its load sets the quad gate common mode VDD - I_T*R_L/2.
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON
* R_L ~ 390 Ohm = 2.5 X_C of the ~0.42 pF per side that it drives
* (rppd w = 2u, l = 2.9u): |Z| ~ 145 Ohm at 2.42 GHz.
XRL1 VDD LOP VSS rppd w=2u l=2.9u b=0
XRL2 VDD LON VSS rppd w=2u l=2.9u b=0
* Pair: W = 20u, L = 0.13u (4 fingers): steers the tail with 0.3 V diff
* peak at the gates. LPG drives LON (inverting stage), LNG drives LOP.
XM1 LON LPG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 LOP LNG TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=4
* Tail: 1.8 mA = 90 x the 20 uA IREF diode (W = 4u, L = 1u) -> W = 360u,
* L = 1u, 36 fingers of 10 um.
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=360u l=1u ng=36
.ends lo_buffer
