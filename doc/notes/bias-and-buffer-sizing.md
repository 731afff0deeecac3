# Bias generator, LO buffer and CMFB: figures behind their sizes

The cells give each device's size and a short reason. The figures and the
runs that chose those sizes are kept here.

## Bias generator

- Supply current 173 µA at tt before the VBB diode, which adds a 20 µA copy
  of IREF (.op of the test bed with a 0 V probe in bias_gen's supply, the
  reference's own 20 µA not counted).
- Every branch is fed by a mirror of IREF. There is no self-biased loop, so
  no start-up circuit is needed. The clamp twin (MXB) is a local
  negative-feedback loop with one operating point (I_C = 0 where the supply
  leaves no excess).
- The kit's NMOS at L = 1u carry about 10 % more at V_DS 0.7 V than at
  0.4 V, so the IREF mirror is 4u/4u (within 2 % from 0.25 to 0.7 V) and
  the VBN diode sits at the LO tail's V_DS through RS.
- PMOS fingers are at most 8u, because the kit's model gives one 32u finger
  about the V_SG of an 8u one.
- The VBN diode's feed is 60u rather than 64u. Its V_SD (0.78 V at tt) is
  0.37 V above the PB diode's, which adds about 6 %. With 60u it carries
  19.9 µA and the LO tail 0.99 mA at tt, 0.92 to 1.04 mA at the four
  corners (run A's netlists, before the power-down switches).
- CMB, the twin's replica of the quad gate CM, equals lo_buffer's CMR within
  1 mV over the corners and crossings (bias_op in make crossings). VL sits
  RC x 20 µA = 0.07 V above CMB, the rise of the mean common-source voltage
  that the running LO adds (0.057 to 0.078 V over the corners in conversion
  runs).
- VOCMREF's string is 21.8 kOhm, VDD - 0.44 V at tt with the clamp off,
  20 mV above the middle of the output window because the quad's headroom
  sets IIP3 at ss_cold. RO1 = R_R/2 = 9.7 kOhm, so VOCMREF moves half as
  far as the quad gate CM when the clamp works: the window's lower edge
  moves with the gate CM and its upper edge with VDD (IIP3 at the fast
  corner's headroom).
- VGCM needs no compensation: an .ac of the node's impedance falls
  monotonically from 2.2 kOhm at 1 MHz, with no peak up to 20 GHz (tt,
  ff_cold, ss_cold).
- MQ, one 7.5u quad finger at 5.3 µA/µm, holds M7's drain at M1's mean
  V_DS. Where the fast corners leave MQ in triode, M7 sits at V_DS ~ V_GS,
  where M1 then sits too (0.51 V at ff_cold before the LO clamp; the static
  common-source voltage there is now 0.39 V, bias_op).
- M7 at 3.2u gave 0.955 mA in M1; at 4u, M1 takes 0.744 mA at tt
  (conversion bench, operating point).
- The fixed load sits at V_SD ~ 0.45 V against its replica M8's 0.6 V and
  carries slightly less than its 12 µA a finger.
- VLOCM gives the LO tail V_DS 0.26 to 0.28 V, 59 to 106 mV above its
  V_DSsat over the four corners, least at ss_hot (.op of run A's netlists).
- VBB sits 0.23 V above VSS at ss_cold, where MB2 carries 8 % less than
  IREF. The steered loads and bleeders take that up.

## LO buffer

- R_L = 860 Ohm puts the quad gate CM 40 mV lower than the buffer before the
  bleeders did, which the quad's headroom and IIP3 at ss_cold need (current
  bleeding note).
- At ff_cold (1.32 V) the unclamped CM left the on switch in triode at the
  LO peak. That is why the clamp exists (IIP3 at the fast corner's
  headroom).

## CMFB amplifier

- Input pair: IC ~ 0.6 (708 nA per square), gm 0.19 to 0.33 mS. Its
  VOCM - VOCMREF spread was 1.2 mV (1 sigma) over a 10-sample mismatch run
  at tt with the quad switched.
- The diode loads have V_SG 0.52 to 0.54 V, which leaves the pair 70 mV or
  more over V_DSsat at ss_hot.
- The NMOS mirror's V_DSsat is 0.27 V at ss_hot, under PCM's 0.34 V there.
- f_u is about 23 MHz at tt by hand (CMFB unity-gain target).
- The bottom-plate estimate of C_c: the cmim PCell's 35.2 µm square of
  Metal5 at 7.136 aF/µm^2 plus 27.527 aF/µm of edge, 12.7 fF.
