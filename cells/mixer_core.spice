* mixer_core: the array that is drawn: gm + quad + load, with the dummies
* that terminate each row of unit fingers (gates, drains and sources tied to
* the row's rail, so they carry no current).
.include gm.spice
.include quad.spice
.include load.spice
.subckt mixer_core VDD VSS GP GN LOP LON OUTP OUTN VBP PCM VOCM
xgm VSS GP GN CSP CSN gm
xquad CSP CSN LOP LON OUTP OUTN VSS quad
xload VDD OUTP OUTN VBP PCM VOCM load
* Row-end dummies: one unit finger at each end of each row.
* gm row (7.5 um x 0.2 um fingers)
XD1 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
* quad row (7.5 um x 0.2 um fingers)
XD3 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD4 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
* load row (8 um x 1 um fingers)
XD5 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD6 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* Estimated wire loads until the array is drawn (then dropped):
* common-source nodes: ~40 um of Metal1/2 strap across the quad row.
CWCSP CSP VSS 10f
CWCSN CSN VSS 10f
* outputs: ~80 um strap from the quad drains to the load row and R_D.
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
.ends mixer_core
