* cmfb: common-mode feedback amplifier of the loads. A symmetrical OTA: NMOS
* pair compares VOCM (the R_D centre tap) with VOCMREF; PMOS diode loads;
* the VOCM side is mirrored up into PCM, the VOCMREF side mirrored twice
* (PMOS, then NMOS) down out of PCM. PCM rises with VOCM, so the steered
* load PMOS carry less current and VOCM falls: negative feedback.
*
* Why this form: PCM must sit at VDD - V_SG of the steered loads, down to
* 0.31 V at the slow corners. A five-transistor stage puts its output on
* the pair's drain, above the tail node; there the pair left saturation and
* the DC loop gain fell to 36 dB (ss_hot). Here the pair's drains sit a PMOS
* V_SG below VDD and PCM only needs one NMOS V_DSsat.
*
* The loop's derivation (poles, zero, DC gain) is in the design note
* "The common-mode feedback loop" (doc/cmfb-loop.md).
* Current: 20 uA tail + 2 x 10 uA output branches = 40 uA.
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM
* Pair: W = 24u, L = 1u, 10 uA each: IC ~ 0.6 (708 nA/sq), so V_GS is low
* and the tail keeps >= 110 mV above its V_DSsat at ss (VOCM ~ 0.58 V);
* gm ~ 0.19-0.33 mS; W*L = 24 um^2 for matching: VOCM - VOCMREF spread
* 1.2 mV (1 sigma) over a 10-sample mismatch run at tt, switched quad.
XM1 NA VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=1
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=24u l=1u ng=1
* Tail: 20 uA, a 1:1 copy of the VBN diode in bias_gen (W = 4u, L = 1u).
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* Diode loads: W = 8u, L = 1u, V_SG ~ 0.52-0.54 V, so the pair keeps
* >= 70 mV over V_DSsat at ss_hot; gm ~ 0.1 mS on ~0.14 pF puts NA and NB
* near 120 MHz.
XM3 NA NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM4 NB NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* PMOS mirrors 1:1 (same W, L as the diodes): 10 uA into PCM and into NC.
XM6 PCM NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM7 NC NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* NMOS mirror 1:1: W = 8u, L = 4u; long for output resistance at PCM (gain
* ~ 55 dB for the whole loop at ss_hot) and for less systematic offset from
* the V_DS difference between NC and PCM; V_DSsat ~ 0.22 V at ss_hot, under
* PCM's 0.31 V there.
XM8 NC NC VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XM9 PCM NC VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* Compensation: Miller capacitor PCM-VOCM, cap_cmim 34u x 34u = 1.73 pF
* (1156 um^2): f_u ~ 23 MHz, f_2 ~ 4 f_u; cmfb_loop gives a phase margin
* of 90.9 deg or more at the four corners, where 1.35 pF gave 73.8 deg
* (ff_cold) and 2.4 pF 85.7 deg (ss_cold).
* Bottom plate (MINUS) on VOCM, the lower-impedance node, so that its
* parasitic to the substrate stays off PCM.
XCC PCM VOCM cap_cmim w=34u l=34u
* Its bottom plate to the substrate, estimated (the kit's cap_cmim model
* has none): Metal5 drawn 0.6 um beyond the MIM on each side (the kit's
* cmim PCell, Mim_c), 35.2u x 35.2u = 1239 um^2 and 140.8 um of edge, at
* 7.136 aF/um^2 and 27.527 aF/um of fringe (the kit's Magic technology
* file, extraction section, metal5 -> substrate): 8.8 + 3.9 = 12.7 fF on
* VOCM.
CBP VOCM VSS 12.7f
.ends cmfb
