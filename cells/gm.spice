* gm: pseudo-differential common-source transconductor with its bleeders.
.subckt gm VSS GP GN CSP CSN VDD VBB PCM
*
* Transconductor
* M1/M2: 0.75 mA each at tt, set by the VGCM replica in bias_gen. 60u x 0.2u
* gives gm ~ 8.8 mS and sqrt(4/3 |g1/g3|) ~ 0.64 V per side. L = 0.2u and
* not 0.13u because the kit's one channel-length error per instance moved
* M1 against M2 by up to 7 % at 0.13u (isolation). 8 fingers of 7.5 um.
XM1 CSP GP VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8
XM2 CSN GN VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8
*
* Bleeders
* Half of M1's current enters the common-source node from VDD, so the quad
* and the loads carry the other half and make half the noise
* (doc/notes/current-bleeding.md). V_SD ~ 0.9 V leaves room for a large
* overdrive, so little gm for the current.
* XB1/XB2: 14 units of 2u x 1u at 20 uA (VBB diode in bias_gen): 0.28 mA,
* V_ov ~ 0.4 V and gm ~ 1.1 mS. L = 1u: at 0.5u the PMOS drain noise was
* 1.4 times as high for the same current.
XB1 CSP VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14
XB2 CSN VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14
* XBS1/XBS2: the steered quarter of the bleed, the steered load's unit
* (4 x 8u x 1u on PCM). The CMFB moves it with the steered loads, so an error
* of M1's current against the fixed parts is shared between the two and the
* loads' steered share keeps its margin (review DR-18).
XBS1 CSP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XBS2 CSN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
.ends gm
