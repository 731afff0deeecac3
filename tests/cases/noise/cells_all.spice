* The leaf cells of the mixer as the sign-off lists them, for reading the
* design from the project's own cells.
.include ../../../cells/rf_input.spice
.include ../../../cells/mixer_core.spice
.include ../../../cells/cmfb.spice
.include ../../../cells/lo_buffer.spice
.include ../../../cells/lo_input.spice
.include ../../../cells/bias_gen.spice
.include ../../../cells/enable.spice
