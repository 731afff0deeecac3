* a small extracted lo_buffer: fingers listed either way round, a dummy,
* a finger of another gate, and wiring capacitance
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON EN ENB
X0 VBN d10 VSS rppd l=12u w=0.5u b=0
X1 VSS VBN d10 VSS sg13_lv_nmos w=4u l=1u
X2 tail VBN VSS VSS sg13_lv_nmos w=4u l=1u
X3 VSS VBN tail VSS sg13_lv_nmos w=4u l=1u
X4 tail tail tail VSS sg13_lv_nmos w=4u l=1u
X5 tail LPG LON VSS sg13_lv_nmos w=5u l=0.13u
X6 css VBN VSS VSS sg13_lv_nmos w=4u l=1u
C0 LOP VSS 8f
C1 LON VSS 8.1f
C2 LOP LON 2f
C3 LON tail 1f
.ends lo_buffer
