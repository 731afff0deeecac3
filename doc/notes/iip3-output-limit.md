# Raising R_D for gain took IIP3 under its row

**Seen:** with R_D raised from 2.7 to 3.6 kOhm (gain 14.4 dB at tt, the
plan's aim), `make twotone` gave IIP3 -8.16 dBm at tt and -7.74 dBm at ss_hot
on the transistors, against -5.8 dBm before (tt). The row is at least -8 dBm.

**Cause:** the output, not the transconductor, sets the third-order product.
Two-tone runs at tt (scratch copies of the project, R_D only changed) hold
gain + IIP3 near 6.4 dB: 2.7 kOhm 12.8 dB and -6.3 dBm, 3.1 kOhm 13.6 dB and
-7.2 dBm, 3.6 kOhm 14.4 dB and -8.2 dBm. Moving VOCMREF 50 mV up or down
made it worse at 3.6 kOhm (-9.0 and -9.3 dBm): at the output swing of the
-37 dBm tones the quad's V_DS and the loads' V_SD both bend the output
conductance, and the window of the four-high stack is centred already. A
linear-load model would not have seen it.

**Fix:** R_D = 2.9 kOhm, which keeps about 1 dB on both rows: gain 13.2 dB at
tt (row 12 dB; the 14 dB aim is missed) and IIP3 as recorded by
`make twotone` in doc/runs/twotone.txt. The model's loads must carry this
distortion (current against V_SD at the real output common mode), and the
model bench must fail where its IM3 disagrees with the transistor two-tone.

**With the bleeders.** The loads and the quad carry half the current, and
R_D is 3.1 kΩ. The trade holds: gain + IIP3 is about 8.0 dB at tt and 7.4
dB at ss_cold on the extracted core (13.19 dB and −5.24 dBm, 14.42 dB and
−7.04 dBm; make twotone and make crossings, tree 0d45fce), and the quad's
V_DS at the LO peak sets it at ss_cold (doc/notes/current-bleeding.md).
