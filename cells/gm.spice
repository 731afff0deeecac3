* gm: pseudo-differential common-source transconductor (M1, M2).
* Sources and bulks at VSS; no tail, so the input pair has no common-mode
* rejection of its own: the gate common mode VGCM comes from an M1 replica
* in bias_gen, which sets 0.75 mA per side.
.subckt gm VSS GP GN CSP CSN
* M1/M2: 0.75 mA each at tt. W = 40u, L = 0.13u (L_eff ~ 71 nm) gives
* gm ~ 8.1 mS (gm/ID ~ 10.8, IC ~ 2 by sEKV with L_eff, more with velocity
* saturation) and g1/g3 ~ 0.32 V^2: sqrt(4/3 |g1/g3|) ~ 0.65 V per side,
* well above the 0.25 V that IIP3 needs. 8 fingers of 5 um for the ABBA array.
XM1 CSP GP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
XM2 CSN GN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends gm
