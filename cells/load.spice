* PMOS loads with a CMFB-steered share and the gain resistor
.subckt load VDD OUTP OUTN VBP PCM VOCM

* Fixed loads
* 24 x 8u/2u at 0.28 mA, 75 % of the load current (VBP replica in bias_gen)
* L = 2u for flicker: W*L 384 um^2 a side
XM7 OUTP VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24
XM8 OUTN VBP VDD VDD sg13_lv_pmos w=192u l=2u ng=24

* Steered loads
* 4 x 8u/1u at about 90 uA. L = 1u keeps the gate capacitance on PCM low
* for the CMFB's phase margin.
XM9 OUTP PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4
XM10 OUTN PCM VDD VDD sg13_lv_pmos w=32u l=1u ng=4

* Gain resistor
* R_D = 2 x 1.54 kOhm (rppd 1u x 5.8u) trades gain dB for dB against IIP3.
* Bulk on VDD because the halves lie over the loads' n-well.
XR1 OUTP VOCM VDD rppd w=1u l=5.8u b=0
XR2 VOCM OUTN VDD rppd w=1u l=5.8u b=0
.ends load
