* A subcircuit that is never closed.
.subckt stage VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
