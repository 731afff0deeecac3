* rf_input: AC coupling of the RF pins to the transconductor gates, and the
* gate bias from VGCM through resistors.
.subckt rf_input RFP RFN GP GN VGCM VSS
* Coupling: cap_cmim 26u x 26u = 1.0 pF, against ~0.06 pF of M1 gate
* (C_gs plus Miller into the low CS node): > 94 % of the pin voltage
* reaches the gate at 2.44 GHz.
XC1 RFP GP cap_cmim w=26u l=26u
XC2 RFN GN cap_cmim w=26u l=26u
* Bias: rppd 20 kOhm (w = 0.5u, l = 38u): >> |Z| of the gate node at RF
* (~1 kOhm), so it loads the input by < 0.3 dB; its noise reaches the gate
* through the low source impedance at 2.44 GHz and is common to both
* sidebands; at 1 MHz it is blocked by the balanced quad.
XR1 GP VGCM VSS rppd w=0.5u l=38u b=0
XR2 GN VGCM VSS rppd w=0.5u l=38u b=0
.ends rf_input
