* RF pin coupling and transconductor gate bias
.subckt rf_input RFP RFN GP GN VGCM VSS

* Coupling capacitors
* 26u x 26u, 1.0 pF: about ten times M1's gate, so ~90 % of the pin voltage
* reaches it. Bottom plate (MINUS) on the pin, where 50 Ohm swamps its load.
XC1 GP RFP cap_cmim w=26u l=26u
XC2 GN RFN cap_cmim w=26u l=26u

* Bottom-plate parasitics
* 8.3 fF, the cmim PCell's 27.2 um Metal5 square to substrate (estimated,
* the kit's model has none)
CBP1 RFP VSS 8.3f
CBP2 RFN VSS 8.3f

* Gate bias
* rppd 0.5u x 38u, 20 kOhm: far above the gate node at RF (< 0.3 dB loss).
* The source shunts its noise at RF, and the balanced quad blocks it at IF.
XR1 GP VGCM VSS rppd w=0.5u l=38u b=0
XR2 GN VGCM VSS rppd w=0.5u l=38u b=0
.ends rf_input
