* load: PMOS current-source loads with a differential gain resistor.
* Per side a fixed PMOS (gate VBP, 75 % of the width) in parallel with a
* steered PMOS (gate PCM, 25 %), which the common-mode feedback drives.
* R_D is two rppd halves with the centre tap VOCM, the CMFB's sense node.
.subckt load VDD OUTP OUTN VBP PCM VOCM
* Per side W = 192u + 64u = 256u, L = 1u: W*L = 256 um^2 >= 250 um^2 for the
* flicker budget; gm_p ~ 5.2 mS at 0.75 mA (<= 5.5 mS for the thermal
* budget); V_SG ~ 0.62 V, V_SDsat ~ 0.22 V at tt. Unit finger 8 um.
* Fixed parts: 24 fingers of 8 um (75 %).
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=192u l=1u ng=24
XM8 OUTN VBP VDD VDD sg13_lv_pmos w=192u l=1u ng=24
* Steered parts: 8 fingers of 8 um (25 %); PCM sets their current.
XM9 OUTP PCM VDD VDD sg13_lv_pmos w=64u l=1u ng=8
XM10 OUTN PCM VDD VDD sg13_lv_pmos w=64u l=1u ng=8
* R_D/2 = 1.8 kOhm each (rppd, w = 1u, l = 6.7u, 260 Ohm/sq plus heads):
* R_D = 3.6 kOhm. The loads and the quad-M1 cascode leave ~10 kOhm
* differential beside it, so R_eff ~ 2.7 kOhm; with R_D = 2.7 kOhm R_eff was
* 2.15 kOhm and the gain 12.4 dB at tt. R_D carries no bias current, so it
* costs no headroom; the output pole R_D/2 x ~1.2 pF stays near 75 MHz.
* The halves lie over the loads' n-well, so their bulk terminal is VDD.
XR1 OUTP VOCM VDD rppd w=1u l=6.7u b=0
XR2 VOCM OUTN VDD rppd w=1u l=6.7u b=0
.ends load
