* load: PMOS current-source loads with a differential gain resistor.
* Per side a fixed PMOS (gate VBP, 75 % of the current) beside a steered
* PMOS (gate PCM, 25 %) that the common-mode feedback drives. R_D is two
* rppd halves with the centre tap VOCM, the CMFB's sense node.
.subckt load VDD OUTP OUTN VBP PCM VOCM
*
* Fixed loads
* 0.28 mA each, 24 fingers of 8u x 2u (12 uA a finger, VBP from a two-finger
* replica in bias_gen). L = 2u: the flicker of a load falls as 1/(W L) at a
* fixed V_SDsat, and was 40 % of its noise at 1 MHz with L = 1u.
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24
XM8 OUTN VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24
*
* Steered loads
* 4 fingers of 8u x 1u, about 90 uA. L = 1u keeps PCM's capacitance low:
* steered loads at 2u dropped the CMFB's phase margin by 30 deg.
XM9 OUTP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XM10 OUTN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
*
* Gain resistor
* R_D/2 = 1.54 kOhm each (rppd 1u x 5.8u), R_D = 3.1 kOhm: gain against the
* output's own third-order distortion (doc/notes/iip3-output-limit.md).
* Over the loads' n-well, so the bulk terminal is VDD.
XR1 OUTP VOCM VDD rppd w=1u l=5.8u b=0
XR2 VOCM OUTN VDD rppd w=1u l=5.8u b=0
.ends load
