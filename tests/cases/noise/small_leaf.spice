* The leaf cell of small.spice.
.subckt stage VDD VSS A Y
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ng=1
XR1 VDD Y VSS rppd w=0.5u l=5u b=0
XC1 A INT cap_cmim w=5u l=5u
RB INT VSS 1k
.ends stage
