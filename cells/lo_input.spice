* lo_input: AC coupling of the LO pins to the LO buffer's pair gates, and
* the gate bias from VLOCM through resistors. A cell of its own so that
* frozen-phase decks can drive the pair gates (LPG, LNG) at DC.
.subckt lo_input LOP_IN LON_IN LPG LNG VLOCM VSS
* Coupling: cap_cmim 18u x 18u = 0.49 pF against ~0.04 pF at each pair
* gate: > 90 % of the LO reaches the gates at 2.42 GHz.
XC1 LOP_IN LPG cap_cmim w=18u l=18u
XC2 LON_IN LNG cap_cmim w=18u l=18u
* Bias: rppd 10 kOhm (w = 0.5u, l = 19u): >> |Z| of the gate node at 2.42 GHz.
XR1 LPG VLOCM VSS rppd w=0.5u l=19u b=0
XR2 LNG VLOCM VSS rppd w=0.5u l=19u b=0
.ends lo_input
