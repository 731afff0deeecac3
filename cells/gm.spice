* gm: pseudo-differential common-source transconductor (M1, M2).
* Sources and bulks at VSS; no tail, so the input pair has no common-mode
* rejection of its own: the gate common mode VGCM comes from a replica of
* the M1 + quad stack in bias_gen, which sets 0.75 mA per side.
.subckt gm VSS GP GN CSP CSN VDD VBB PCM
* M1/M2: 0.75 mA each at tt. W = 60u, L = 0.2u (L_eff ~ 0.141 um):
* gm ~ 8.8 mS (gm/ID ~ 11.7) and g1/g3 ~ 0.31 V^2, so
* sqrt(4/3 |g1/g3|) ~ 0.64 V per side, well above the 0.25 V that the IIP3
* row needs. L = 0.2u rather than 0.13u: the kit draws one channel-length
* error per instance, and at L_eff = 71 nm it moved M1 against M2 by up to
* 7 % in the isolation bench's samples (worst 38.6 dB at tt); at 0.2u the
* worst of the same samples is 43.1 dB. 8 fingers of 7.5 um, the quad's
* finger width, for the ABBA array.
XM1 CSP GP VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8
XM2 CSN GN VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8
* bleeders (trial)
XB1 CSP VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14
XB2 CSN VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14
XBS1 CSP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XBS2 CSN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
.ends gm
