* A kit transistor with three nodes.
.subckt top VDD VSS IN OUT
XM1 OUT IN VSS sg13_lv_nmos w=1u l=0.13u
.ends top
