* cmfb: common-mode feedback amplifier of the loads
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM EN
* input stage
* Pair: W = 24u, L = 1u, 10 uA each: IC ~ 0.6 (708 nA/sq), so V_GS is low
* and the tail keeps >= 110 mV above its V_DSsat at ss (VOCM ~ 0.58 V);
* gm ~ 0.19-0.33 mS; W*L = 24 um^2 for matching: VOCM - VOCMREF spread
* 1.2 mV (1 sigma) over a 10-sample mismatch run at tt, switched quad.
XM1 NA VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=1
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=24u l=1u ng=1
* Tail: 20 uA, a 1:1 copy of the VBN diode in bias_gen (W = 4u, L = 1u).
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* Diode loads: W = 8u, L = 1u, V_SG ~ 0.52-0.54 V, so the pair keeps
* >= 70 mV over V_DSsat at ss_hot; NA and NB sit near 120 MHz.
XM3 NA NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM4 NB NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* output mirrors
* PMOS 1:1 with the diodes: 10 uA into PCM and into NC.
XM6 PCM NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM7 NC NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* NMOS 1:1, W = L = 2u: 60 fF of gates puts NC's pole-zero pair near
* 150 MHz; V_DSsat 0.27 V at ss_hot, under PCM's 0.34 V there.
XM8 NC NC VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM9 PCM NC VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* compensation
* Miller capacitor, 34u x 34u = 1.73 pF (f_u ~ 23 MHz at tt by hand); its
* bottom plate (MINUS) is on VOCM, to keep its parasitic off PCM.
XCC NZ VOCM cap_cmim w=34u l=34u
* Nulling resistor, rppd 1u x 9.5u, 2.3-2.8 kOhm: well above 1/gm_st
* (0.3-0.45 kOhm), so the zero of C_c moves into the left half plane.
XRZ PCM NZ VSS rppd w=1u l=9.5u b=0
* Bottom plate to substrate, estimated: the cmim PCell's 35.2 um square of
* Metal5 at 7.136 aF/um^2 plus 27.527 aF/um of edge.
CBP VOCM VSS 12.7f

* power-down switch
XSPC PCM EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends cmfb
