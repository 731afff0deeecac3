# LO clamp: the first sinks loaded the LO lines

**Seen.** The first cut of the LO common-mode clamp in lo_buffer
(doc/notes/iip3-fast-corner-headroom.md) drove the sinks at LOP and LON
straight from a 1u x 0.2u diode carrying I_C, so each sink was 36 fingers
of 1u x 0.2u. Conversion runs of that cut (a scratch copy of the tree under
design, `signoff sim benches/crossings.toml conversion --corner ...`) gave
lo_amp_v 0.401 V at tt against 0.423 V with the sinks that were kept, and
0.1-0.2 dB less gain at every corner: 13.12 against 13.26 dB at tt, 11.88
against 12.05 dB at ss_hot, 10.40 against 10.56 dB at ss, 85 C, 1.08 V with
bcs passives. Each sink also carried 61 times I_C at tt, not the 45 of the
design.

**Cause.** The diode ran at 1-9 uA in 1 um, in weak inversion, so the sinks
had to be as wide as 45 diodes: 36 um of drain on each LO line, which
carries ~0.42 pF and swings at 2.42 GHz. In weak inversion the DIBL between
the diode's V_DS (0.41 V) and the sinks' (0.74 V) at L = 0.2u moved the
ratio by a third.

**Fix.** A PMOS mirror of 1:8 feeds the diode with 8 I_C, so it runs in
strong inversion at 1u x 0.13u, and each sink is 5 fingers of that unit:
5 um of drain. The same conversion runs then gave the figures above, and
bias_op (doc/runs/crossings.txt) 42-47 I_C per sink wherever the clamp acts.
