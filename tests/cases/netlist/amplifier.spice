* small amplifiers shaped like cmfb, for the tests of fagim.netlist
.subckt amp VDD VSS VOCM VOCMREF PCM
* the input device
XM1 NA VOCM
+ NT VSS sg13_lv_nmos w=4u l=1u ng=1
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=4u l=1u ng=1
XM3 PCM NA VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XCC PCM VOCM cap_cmim w=10u l=10u
XR1 VOCM NZ VSS rppd w=1u l=2u b=0
CBP VOCM VSS 5f
.ends amp
.subckt amp_no_input VDD VSS VOCM VOCMREF PCM
* VOCM reaches only a drain, a capacitor and a resistor
XM1 VOCM NA NT VSS sg13_lv_nmos w=4u l=1u ng=1
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=4u l=1u ng=1
XCC PCM VOCM cap_cmim w=10u l=10u
RZ VOCM NB 1k
.ends amp_no_input
.subckt amp_two_inputs VDD VSS VOCM VOCMREF PCM
XM1 NA VOCM NT VSS sg13_lv_nmos w=4u l=1u ng=1
M2 NB VOCM NT VSS nmos_plain w=4u l=1u
XM3 PCM NA VDD VDD sg13_lv_pmos w=2u l=1u ng=1
.ends amp_two_inputs
.subckt amp_taken VDD VSS VOCM VOCMREF PCM
XM1 NA VOCM NT VSS sg13_lv_nmos w=4u l=1u ng=1
XM2 VOCMG VOCMREF NT VSS sg13_lv_nmos w=4u l=1u ng=1
.ends amp_taken
.subckt amp_fingers VDD VSS VOCM VOCMREF PCM
X0 NA VOCM NT VSS sg13_lv_nmos w=2u l=1u
X1 NT VOCM NA VSS sg13_lv_nmos w=2u l=1u
X2 NB VOCMREF NT VSS sg13_lv_nmos w=4u l=1u
C0 VOCM VSS 1f
.ends amp_fingers
