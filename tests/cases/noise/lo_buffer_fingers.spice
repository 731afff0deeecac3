* lo_buffer in the form of an extraction: flat, each finger a device of its
* own, some listed source first, a shorted dummy and wiring capacitors.
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON EN ENB
X0 LON LPG TAIL VSS sg13_lv_nmos w=5u l=0.13u
X1 TAIL LPG LON VSS sg13_lv_nmos w=5u l=0.13u
X2 LOP LNG TAIL VSS sg13_lv_nmos w=5u l=0.13u
X3 TAIL LNG LOP VSS sg13_lv_nmos w=5u l=0.13u
X4 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=1u
X5 VSS VBN TAIL VSS sg13_lv_nmos w=4u l=1u
X6 D10 VBN VSS VSS sg13_lv_nmos w=4u l=1u
X7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u
X8 VBN D10 VSS rppd w=0.5u l=12u b=0
C0 LOP VSS 1.2f
C1 TAIL VSS 3.4f
.ends lo_buffer
