* quad: the switching quad M3-M6, biased at an inversion coefficient near 1.
* Pair 1 (M3, M4) sits on CSP, pair 2 (M5, M6) on CSN; drains cross-coupled:
* OUTP collects M3 (LOP) and M6 (LON), OUTN collects M4 (LON) and M5 (LOP).
.subckt quad CSP CSN LOP LON OUTP OUTN VSS
* Each device: W = 75u, L = 0.2u, L_eff = L - 59 nm = 0.141 um, so
* W/L_eff = 532 and I_spec = 708 nA * 532 = 0.377 mA: IC = 1.0 at the
* balanced point (0.375 mA). W*L_eff = 10.6 um^2 keeps the flicker share of
* the quad at its budget; C_gg ~ 0.17 pF per device. Simulated gm/ID at
* 0.375 mA is 15.6 /V (moderate inversion). 10 fingers of 7.5 um.
XM3 OUTP LOP CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=5
XM4 OUTN LON CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=5
XM5 OUTN LOP CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=5
XM6 OUTP LON CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=5
.ends quad
