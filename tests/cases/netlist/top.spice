* a small top shaped like fagim, for the tests of fagim.netlist
.subckt top VDD VSS LOP_IN LON_IN OUT
* a comment that names PCM
xlo LOP_IN LON_IN LPG LNG VSS lo_input
xcm VDD VSS VOCM
+ PCM cmfb
xcore VDD VSS PCM VOCM core
C1 LPG VSS 5f
.ends top
