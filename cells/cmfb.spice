* cmfb: common-mode feedback amplifier. NMOS pair compares VOCM (the R_D
* centre tap) with VOCMREF; PMOS mirror load; output PCM drives the steered
* load PMOS. The diode side of the mirror is on the VOCM input, so PCM rises
* with VOCM and the steered loads then take less current: negative feedback.
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM
* Pair: W = 4u, L = 0.5u, 10 uA each.
XM1 NA VOCM NT VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM2 PCM VOCMREF NT VSS sg13_lv_nmos w=4u l=0.5u ng=1
* Mirror load: W = 4u, L = 1u.
XM3 NA NA VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XM4 PCM NA VDD VDD sg13_lv_pmos w=4u l=1u ng=1
* Tail: 20 uA, a 1:1 copy of the IREF diode in bias_gen (W = 4u, L = 1u).
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* Compensation: Miller capacitor from PCM to VOCM, across the inverting
* steered-PMOS stage: splits the PCM and output common-mode poles.
* cap_cmim 20u x 20u = 0.6 pF.
XCC PCM VOCM cap_cmim w=20u l=20u
.ends cmfb
