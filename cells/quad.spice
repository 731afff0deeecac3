* quad: the switching quad M3-M6, biased at an inversion coefficient near 1.
* Pair 1 (M3, M4) sits on CSP, pair 2 (M5, M6) on CSN; drains cross-coupled:
* OUTP collects M3 (LOP) and M6 (LON), OUTN collects M4 (LON) and M5 (LOP).
.subckt quad CSP CSN LOP LON OUTP OUTN VSS
* Each device 37.5u x 0.2u (L_eff 0.141 um): I_spec = 708 nA * 266 =
* 0.188 mA, so IC = 1.0 at the balanced point (0.19 mA, half of M1's
* current past the bleeder). C_gg ~ 85 fF, half of the unbled quad's, so
* the LO buffer needs half the current. 6 fingers of 6.25 um, three a row.
XM3 OUTP LOP CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM4 OUTN LON CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM5 OUTN LOP CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM6 OUTP LON CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
.ends quad
