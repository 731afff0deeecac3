* lo_buffer as a schematic: no plain capacitors
.subckt lo_buffer VDD VSS LPG LNG VBN LOP LON EN ENB
XM3 TAIL VBN VSS VSS sg13_lv_nmos w=200u l=1u ng=50
XM10 D10 VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends lo_buffer
