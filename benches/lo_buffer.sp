* Test bed of the LO buffer alone (fagim.lo_buffer_figures writes the deck)
* lo_buffer (its extraction, under signoff/lo_buffer.toml) between the
* blocks that it meets in the mixer, all as schematics: lo_input couples an
* LO of 300 mV differential peak EMF from 2 x 50 Ohm onto the pair's gates,
* bias_gen (IREF 20 uA, enabled) gives VLOCM and feeds the VBN diode, and
* LOP/LON drive the schematic mixer_core, biased by bias_gen, cmfb and
* rf_input as in benches/core.sp. The quad is there as transistors, not as
* capacitors from an .op, because its gates swing through the switching
* region and their capacitance follows the LO over the cycle. The top's
* wire estimates of cells/fagim.spice sit on the nets that they name.
* VIBN carries the VBN diode's current alone: every other VBN load is a gate.
.include ../cells/bias_gen.spice
.include ../cells/lo_input.spice
.include ../cells/cmfb.spice
.include ../cells/rf_input.spice
.include ../cells/mixer_core.spice
VDD vdd 0 {vdd}
IREF vdd iref 20u
* enabled: EN on VDD, ENB on VSS
xbias vdd 0 iref vgcm vlocm vbn_feed vbp vocmref vbb vdd 0 bias_gen
VIBN vbn_feed vbn 0
xloin lop_in lon_in lpg lng vlocm 0 lo_input
xdut vdd 0 lpg lng vbn lop lon vdd 0 lo_buffer
xcmfb vdd 0 vocm vocmref vbn pcm vdd cmfb
xrfin rfp rfn gp gn vgcm 0 rf_input
xcore vdd 0 gp gn lop lon ifp ifn vbp pcm vocm vbb mixer_core
RRP rfp 0 50
RRN rfn 0 50
CLP ifp 0 1p
CLN ifn 0 1p
VLP lop_s 0 dc 0 sin(0 0.15 2.42g)
VLN lon_s 0 dc 0 sin(0 -0.15 2.42g)
RLP lop_s lop_in 50
RLN lon_s lon_in 50
* wire estimates of cells/fagim.spice
CWLOP lop 0 25f
CWLON lon 0 25f
CWLPG lpg 0 5f
CWLNG lng 0 5f
CWGP gp 0 8f
CWGN gn 0 8f
CWVGCM vgcm 0 30f
CWVLOCM vlocm 0 30f
CWVBP vbp 0 30f
CWVBN vbn 0 30f
CWVREF vocmref 0 30f
CWVBB vbb 0 30f
CWPCM pcm 0 20f
CWVOCM vocm 0 20f
