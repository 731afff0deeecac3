* lo_input: AC coupling of the LO pins to the LO buffer's pair gates, and
* the gate bias from VLOCM through resistors. A cell of its own so that
* frozen-phase decks can drive the pair gates (LPG, LNG) at DC.
.subckt lo_input LOP_IN LON_IN LPG LNG VLOCM VSS
* Coupling: cap_cmim 26u x 26u = 1.0 pF against ~0.09 pF at each pair gate
* (C_gs of the 40 um pair plus its Miller part): .ac at the tt operating
* point gives 0.91 of the source EMF across LPG-LNG at 2.42 GHz (0.85 with
* 0.49 pF). The MINUS (bottom) plate faces the pin, whose 50 Ohm source
* swamps its parasitic; the gate node sees the top plate.
XC1 LPG LOP_IN cap_cmim w=26u l=26u
XC2 LNG LON_IN cap_cmim w=26u l=26u
* Bottom plates to the substrate, estimated (the kit's cap_cmim model has
* none): the kit's cmim layout draws Metal5 0.6 um beyond the MIM on each
* side (cmim PCell, Mim_c), 27.2u x 27.2u = 740 um^2 and 108.8 um of edge;
* Metal5 to substrate 7.136 aF/um^2 and 27.527 aF/um of fringe (the kit's
* Magic technology file, extraction section, metal5 -> substrate):
* 5.3 + 3.0 = 8.3 fF per plate, on the pins.
CBP1 LOP_IN VSS 8.3f
CBP2 LON_IN VSS 8.3f
* Bias: rppd 10 kOhm (w = 0.5u, l = 19u; 8.8-10.9 kOhm over the corners):
* >> the ~0.7 kOhm of the gate node at 2.42 GHz, and with 1.0 pF a corner
* at 16 MHz, far below the LO. Each side's noise reaches the pair as LO
* noise, which the double-balanced quad cancels.
XR1 LPG VLOCM VSS rppd w=0.5u l=19u b=0
XR2 LNG VLOCM VSS rppd w=0.5u l=19u b=0
.ends lo_input
