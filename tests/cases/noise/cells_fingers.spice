* The leaf cells of the mixer with mixer_core in its extracted form
* (core_fingers.spice) in place of the schematic.
.include ../../../cells/rf_input.spice
.include core_fingers.spice
.include ../../../cells/cmfb.spice
.include ../../../cells/lo_buffer.spice
.include ../../../cells/lo_input.spice
.include ../../../cells/bias_gen.spice
.include ../../../cells/enable.spice
