* mixer_core: the array that is drawn (layout/mixer_core.py): gm with its
* bleeders, quad and load, with the dummies that end each row of fingers.
.include gm.spice
.include quad.spice
.include load.spice
.subckt mixer_core VDD VSS GP GN LOP LON OUTP OUTN VBP PCM VOCM VBB
xgm VSS GP GN CSP CSN VDD VBB PCM gm
xquad CSP CSN LOP LON OUTP OUTN VSS quad
xload VDD OUTP OUTN VBP PCM VOCM load
* Row-end dummies: one unit finger at each end of each row, tied as drawn
* (layout/mixer_core.py): each wholly to the net of the column it abuts, so
* they carry no current and LVS drops them as shorted.
* gm row (7.5 um x 0.2 um fingers): the row ends are VSS sources.
XD1 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
XD2 VSS VSS VSS VSS sg13_lv_nmos w=7.5u l=0.2u ng=1
* quad rows (6.25 um x 0.2 um fingers): the lower row ends on OUTP drains,
* the upper (OUTP and OUTN exchanged) on OUTN drains.
XD3 OUTP OUTP OUTP VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD4 OUTP OUTP OUTP VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD5 OUTN OUTN OUTN VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
XD6 OUTN OUTN OUTN VSS sg13_lv_nmos w=6.25u l=0.2u ng=1
* PMOS rows: the row ends are VDD sources. Bleeder row (2 um x 1 um).
XD7 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XD8 VDD VDD VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* steered row (8 um x 1 um)
XD9 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XD10 VDD VDD VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* fixed rows (8 um x 2 um, three rows)
XD11 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD12 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD13 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD14 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD15 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
XD16 VDD VDD VDD VDD sg13_lv_pmos w=8u l=2u ng=1
.ends mixer_core
