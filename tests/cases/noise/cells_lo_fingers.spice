* The leaf cells of the mixer with mixer_core and lo_buffer in the form of
* their extractions.
.include ../../../cells/rf_input.spice
.include core_fingers.spice
.include ../../../cells/cmfb.spice
.include lo_buffer_fingers.spice
.include ../../../cells/lo_input.spice
.include ../../../cells/bias_gen.spice
.include ../../../cells/enable.spice
