# rf_input: the coupling capacitors' bottom plates faced the gates

**Seen.** In rf_input the coupling capacitors were written `XC1 RFP GP
cap_cmim`: the kit's cap_cmim takes the top plate (TopMetal1) as PLUS, its
first terminal, and the bottom plate (Metal5) as MINUS, so the bottom plate
sat on the transconductor's gate. The kit's model has no bottom-plate
parasitic, so no run showed it. With the plate's estimated 8.3 fF to the
substrate (see the cell) on the gate side, a conversion run on a scratch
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
