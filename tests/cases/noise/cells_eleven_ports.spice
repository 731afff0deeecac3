* The leaf cells of the mixer with an 11-port mixer_core
* (core_eleven_ports.spice), one port short of the top's instance.
.include ../../../cells/rf_input.spice
.include core_eleven_ports.spice
.include ../../../cells/cmfb.spice
.include ../../../cells/lo_buffer.spice
.include ../../../cells/lo_input.spice
.include ../../../cells/bias_gen.spice
