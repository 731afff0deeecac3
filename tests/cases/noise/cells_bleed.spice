* The leaf cells of the mixer with mixer_core in its extracted form with the
* common-source bleeders (core_bleed.spice); read with fagim_bleed.spice as the top.
.include ../../../cells/rf_input.spice
.include core_bleed.spice
.include ../../../cells/cmfb.spice
.include ../../../cells/lo_buffer.spice
.include ../../../cells/lo_input.spice
.include ../../../cells/bias_gen.spice
