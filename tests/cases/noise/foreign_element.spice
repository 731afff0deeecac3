* A controlled source inside a cell: not something the noise estimate reads.
.subckt top VDD VSS IN OUT
E1 OUT VSS IN VSS 2
.ends top
