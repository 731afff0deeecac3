* Pseudo-differential transconductor with current bleeders
.subckt gm VSS GP GN CSP CSN VDD VBB PCM

* Transconductor pair
* 60u x 0.2u (8 x 7.5u) at 0.75 mA: gm ~ 8.8 mS, sqrt(4/3 |g1/g3|) ~ 0.64 V.
* L = 0.2u halves the relative per-instance length error that sets LO leakage.
XM1 CSP GP VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8
XM2 CSN GN VSS VSS sg13_lv_nmos w=60u l=0.2u ng=8

* Fixed bleeders
* 14 x 2u/1u at 20 uA a unit (VBB diode): 0.28 mA, V_ov ~ 0.4 V, gm ~ 1.1 mS.
* L = 1u for low drain noise. At 2u VBB's sink has no room at ss_cold.
XB1 CSP VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14
XB2 CSN VBB VDD VDD sg13_lv_pmos w=28u l=1u ng=14

* Steered bleeders
* 4 x 8u/1u on PCM, the steered load's unit, so an error in M1's current is
* shared with the steered loads (design review, DR-18)
XBS1 CSP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XBS2 CSN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
.ends gm
