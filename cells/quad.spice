* Switching quad, drains cross-coupled
.subckt quad CSP CSN LOP LON OUTP OUTN VSS

* Switch pairs on CSP and CSN
* 37.5u x 0.2u (6 x 6.25u): I_spec 708 nA x W/L_eff 266 = 0.188 mA, so IC ~ 1
* at the balanced 0.19 mA. C_gg ~ 85 fF a device sets the LO buffer's current.
XM3 OUTP LOP CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM4 OUTN LON CSP VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM5 OUTN LOP CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
XM6 OUTP LON CSN VSS sg13_lv_nmos w=37.5u l=0.2u ng=6
.ends quad
