* A small hierarchy for the netlist reader: two levels, kit devices, plain
* elements, a continuation line and an include.
.include small_leaf.spice
.subckt top VDD VSS IN OUT
xa VDD VSS IN MID stage
xb VDD VSS MID OUT stage
CW MID VSS 10f
.ends top
