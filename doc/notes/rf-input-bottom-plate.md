# rf_input: the coupling capacitors' bottom plates faced the gates

**Seen.** In rf_input the coupling capacitors were written `XC1 RFP GP
cap_cmim`: the kit's cap_cmim takes the top plate (TopMetal1) as PLUS, its
first terminal, and the bottom plate (Metal5) as MINUS, so the bottom plate
sat on the transconductor's gate. The kit's model has no bottom-plate
parasitic, so no run showed it. With the plate's estimated 8.3 fF to the
substrate (below) on the gate side, a conversion run on a scratch
copy of commit e69b74a with only these two lines turned back
(`signoff sim signoff/mixer.toml conversion --corner tt,ss_hot`) gave
13.20 dB at tt and 11.99 dB at ss_hot, against 13.26 and 12.05 dB with the
plate on the pin.

**Cause.** The gate node is high-impedance at 2.44 GHz (about 0.06 pF of
M1's gate), so a capacitance to the substrate there divides the RF; on the
pin it sits across the 50 Ohm source and does nothing measurable. lo_input
and cmfb already had their bottom plates on the low-impedance side.

**Fix.** `XC1 GP RFP cap_cmim`, `XC2 GN RFN cap_cmim`: the bottom plate on
the pin, as in lo_input, and the estimated bottom-plate capacitance written
beside each cap_cmim (rf_input, lo_input, cmfb) as a plain C to VSS.

**The estimate.** The kit's cmim layout draws Metal5 0.6 um beyond the MIM
on each side (cmim PCell, Mim_c), so a 26u x 26u capacitor has a
27.2u x 27.2u bottom plate: 740 um^2 and 108.8 um of edge. The kit's Magic
technology file (extraction section, metal5 to substrate) gives
7.136 aF/um^2 and 27.527 aF/um of fringe, so 5.3 + 3.0 = 8.3 fF a plate.
The same 8.3 fF is written on the LO pins in lo_input.

**M1's gate.** The 0.06 pF above is the figure of the first cut's M1
(40u x 0.13u), which rf_input still carried. A scratch .ac of one M1 as it is
now (60u x 0.2u, ng = 8, schematic device, tt, 27 C, V_DS held at 0.3 V,
V_GS 0.483 V for 0.75 mA) gives 104 fF of gate capacitance at 2.44 GHz with
the drain at AC ground. With the 1.0 pF coupling that passes about 0.91 of
the pin voltage, not the 0.94 that rf_input gave for the first cut.
