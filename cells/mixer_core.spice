* Drawn core array: gm, quad and load with row-end dummies
.include gm.spice
.include quad.spice
.include load.spice
.subckt mixer_core VDD VSS GP GN LOP LON OUTP OUTN VBP PCM VOCM VBB

* Core blocks
xgm VSS GP GN CSP CSN VDD VBB PCM gm
xquad CSP CSN LOP LON OUTP OUTN VSS quad
xload VDD OUTP OUTN VBP PCM VOCM load

* Row-end dummies
* One unit finger at each row end, tied wholly to the column it abuts as
* layout/mixer_core.py draws it, so LVS drops it as shorted.

* gm row
* 7.5u x 0.2u, on the VSS sources at the row ends
XD1 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1

* Quad rows
* 6.25u x 0.2u, on OUTP drains in the lower row and OUTN drains in the upper
XD3 OUTP OUTP OUTP VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD4 OUTP OUTP OUTP VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD5 OUTN OUTN OUTN VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD6 OUTN OUTN OUTN VSS sg13_lv_nmos w=6.25u l=0.2u ng=1

* Bleeder row
* 2u x 1u, on the VDD sources at the row ends, as in every PMOS row
XD7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD8 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* Steered load row
* 8u x 1u
XD9 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD10 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* Fixed load rows
* 8u x 2u, three rows
XD11 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD12 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD13 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD14 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD15 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD16 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
.ends mixer_core
