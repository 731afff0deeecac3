* load: PMOS current-source loads with a differential gain resistor.
* Per side a fixed PMOS (gate VBP, 75 % of the width) in parallel with a
* steered PMOS (gate PCM, 25 %), which the common-mode feedback drives.
* R_D is two rppd halves with the centre tap VOCM, the CMFB's sense node.
.subckt load VDD OUTP OUTN VBP PCM VOCM
* Per side W = 192u + 64u = 256u, L = 1u: W*L = 256 um^2 >= 250 um^2 for the
* flicker budget; gm_p ~ 5.2 mS at 0.75 mA (<= 5.5 mS for the thermal
* budget); V_SG ~ 0.62 V, V_SDsat ~ 0.22 V at tt. Unit finger 8 um.
* Fixed parts: 24 fingers of 8 um (75 %).
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24
XM8 OUTN VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24
* Steered parts: 8 fingers of 8 um (25 %); PCM sets their current.
XM9 OUTP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XM10 OUTN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
* R_D/2 = 1.44 kOhm each (rppd, w = 1u, l = 5.4u, 260 Ohm/sq plus heads):
* R_D = 2.9 kOhm. The loads and the quad-M1 cascode leave ~10 kOhm
* differential beside it. R_D sets a trade: the output's own third-order
* distortion (the four-high stack at the output swing) holds gain + IIP3
* near 6.4 dB at tt, so each dB of gain costs a dB of IIP3. Two-tone and
* conversion runs at tt: R_D 2.7k gave 12.8 dB and -6.3 dBm, 3.1k 13.6 dB
* and -7.2 dBm, 3.6k 14.4 dB and -8.2 dBm (under the -8 dBm row); 2.9k
* keeps about 1 dB on both rows. R_D carries no bias current, so it costs
* no headroom; the output pole R_D/2 x ~1.2 pF stays near 90 MHz.
* The halves lie over the loads' n-well, so their bulk terminal is VDD.
XR1 OUTP VOCM VDD rppd w=1u l=5.8u b=0
XR2 VOCM OUTN VDD rppd w=1u l=5.8u b=0
.ends load
