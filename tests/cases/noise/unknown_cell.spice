* An instance of a subcircuit that is defined nowhere.
.subckt top VDD VSS IN OUT
xa VDD VSS IN OUT missing_stage
.ends top
