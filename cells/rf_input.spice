* rf_input: AC coupling of the RF pins to the transconductor gates, and the
* gate bias from VGCM through resistors.
.subckt rf_input RFP RFN GP GN VGCM VSS
* Coupling: cap_cmim 26u x 26u = 1.0 pF, against ~0.06 pF of M1 gate
* (C_gs plus Miller into the low CS node): > 94 % of the pin voltage
* reaches the gate at 2.44 GHz. PLUS (the top plate, TopMetal1) on the
* gate, MINUS (the bottom plate, Metal5) on the pin, whose 50 Ohm source
* swamps the bottom plate's parasitic; on the gate it would divide the RF
* against the gate's ~0.06 pF.
XC1 GP RFP cap_cmim w=26u l=26u
XC2 GN RFN cap_cmim w=26u l=26u
* Bottom plates to the substrate, estimated (the kit's cap_cmim model has
* none): the kit's cmim layout draws Metal5 0.6 um beyond the MIM on each
* side (cmim PCell, Mim_c), 27.2u x 27.2u = 740 um^2 and 108.8 um of edge;
* Metal5 to substrate 7.136 aF/um^2 and 27.527 aF/um of fringe (the kit's
* Magic technology file, extraction section, metal5 -> substrate):
* 5.3 + 3.0 = 8.3 fF per plate.
CBP1 RFP VSS 8.3f
CBP2 RFN VSS 8.3f
* Bias: rppd 20 kOhm (w = 0.5u, l = 38u): >> |Z| of the gate node at RF
* (~1 kOhm), so it loads the input by < 0.3 dB; its noise reaches the gate
* through the low source impedance at 2.44 GHz and is common to both
* sidebands; at 1 MHz it is blocked by the balanced quad.
XR1 GP VGCM VSS rppd w=0.5u l=38u b=0
XR2 GN VGCM VSS rppd w=0.5u l=38u b=0
.ends rf_input
