* LO coupling and pair-gate bias, a cell apart for frozen-LO decks
.subckt lo_input LOP_IN LON_IN LPG LNG VLOCM VSS

* Coupling capacitors
* 26u x 26u, 1.0 pF: large against the pair's C_gs and Miller part. Bottom
* plate (MINUS) on the pin, where 50 Ohm swamps its load.
XC1 LPG LOP_IN cap_cmim w=26u l=26u
XC2 LNG LON_IN cap_cmim w=26u l=26u

* Bottom-plate parasitics
* 8.3 fF on the pins, estimated as in rf_input
CBP1 LOP_IN VSS 8.3f
CBP2 LON_IN VSS 8.3f

* Gate bias
* rppd 0.5u x 19u, 10 kOhm (8.8-10.9 over the corners): 16 MHz corner with 1 pF.
* Its noise reaches the pair as LO noise, which the balanced quad cancels.
XR1 LPG VLOCM VSS rppd w=0.5u l=19u b=0
XR2 LNG VLOCM VSS rppd w=0.5u l=19u b=0
.ends lo_input
