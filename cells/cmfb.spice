* Common-mode feedback amplifier of the loads
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM EN

* Input pair
* 24u/1u at 10 uA, IC ~ 0.6: low V_GS leaves the tail 110 mV of room at ss,
* and 24 um^2 keeps the offset near 1.2 mV (1 sigma).
* four 6u fingers each, drawn ABBA on a shared NT source
XM1 NA VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=4
XM2 NB VOCMREF NT VSS sg13_lv_nmos w=24u l=1u ng=4
* one VBN unit: 20 uA
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 8u/1u diodes: NA and NB sit near 120 MHz
* 2u fingers, so all four PMOS share one centroid over four rows
XM3 NA NA VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM4 NB NB VDD VDD sg13_lv_pmos w=8u l=1u ng=4

* Output mirrors
XM6 PCM NA VDD VDD sg13_lv_pmos w=8u l=1u ng=4
XM7 NC NB VDD VDD sg13_lv_pmos w=8u l=1u ng=4
* 2u/2u: 60 fF of gate puts NC's pole-zero pair near 150 MHz
* two 1u fingers each, drawn 9 8 8 9
XM8 NC NC VSS VSS sg13_lv_nmos w=2u l=2u ng=2
XM9 PCM NC VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* Compensation
* Miller capacitor 34u x 34u, 1.73 pF, bottom plate on VOCM to keep its
* parasitic off PCM
XCC NZ VOCM cap_cmim w=34u l=34u
* nulling resistor, 2.3-2.8 kOhm against 1/gm of 0.3-0.45 kOhm at PCM
XRZ PCM NZ VSS rppd w=1u l=9.5u b=0

* Power-down switch
* PCM to VDD turns the steered loads and bleeders off
XSPC PCM EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Row-end dummies
* One unit finger at each row end, tied wholly to the column it abuts as
* layout/cmfb.py draws it, so LVS drops it as shorted.

* Input pair row
* 6u x 1u, on the NT sources at the row ends
XD1 NT NT NT VSS sg13_lv_nmos w=6u l=1u ng=1
XD2 NT NT NT VSS sg13_lv_nmos w=6u l=1u ng=1

* PMOS mirror rows
* 2u x 1u, on VDD, four rows
XD3 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD4 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD5 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD6 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD8 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD9 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD10 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* NMOS mirror row
* 1u x 2u, on the PCM drains at the row ends
XD11 PCM PCM PCM VSS sg13_lv_nmos w=1u l=2u ng=1
XD12 PCM PCM PCM VSS sg13_lv_nmos w=1u l=2u ng=1
.ends cmfb
