# Power-down switches

EN (high = on) and its inverted copy ENB, from the kit's sg13g2_inv_1 in
the enable cell, drive small switches on the bias lines only. The IREF
diode stays on its pin and a transmission gate separates it from the
mirrors' gate line NG, which is pulled to VSS. PB, VBP, VBB, PCM and the
clamp mirror's PX go to VDD, and VBN, VGCM, VLOCM, CSS and CSB go to VSS.
The three strings of the LO clamp, its twin and VOCMREF open at their VDD
ends through series PMOS (design review, DR-19). The IF outputs are held at
VDD through two 1u PMOS in the enable cell.

VOCMREF is the one bias node left floating while off. Its string is open
at the top and both of its sinks are off, so it drifts on leakage (0.41 V
at tt, startup_en bench). Only the CMFB pair's gate hangs on it, and the
CMFB tail is off, so nothing draws current through it.

## Clamp sinks left on by a mirror's leakage

**Seen:** the first .op with EN low (tt, schematic) drew 0.12 µA, of which
86 nA went into the clamp's two sinks. VXN, the sinks' gate, sat at 0.21 V.

**Cause:** with CSS at VSS, MX2 still leaks about 0.6 nA into the PMOS
diode MPX. MPY copies it fourfold into MD, and the sinks copy MD fivefold
each at a drain voltage of VDD, where the short sinks leak more again.

**Fix:** PX is pulled to VDD with EN low (XSPX, 1u/0.13u). The off current
at tt fell to 34 nA and the sinks to 2 nA each.

## String switches moved VOCMREF

**Seen:** with 8u/0.13u series switches the three strings dropped 5.2 to
6.6 mV across their switches (.op, tt, ss_cold and ff_cold), and VOCMREF
and the output common mode sat about 2 mV lower than before the switches
in the conversion bench (tt and ss_cold, extracted core).

**Cause:** about 250 Ohm of on-resistance in series with 19 to 22 kOhm
strings that carry 20 to 23 µA.

**Fix:** 3 x 8u/0.13u switches (about 90 Ohm), and RA, RO1 and R_R each
0.17u shorter to give those 90 Ohm back. The conversion bench at tt and
ss_cold then matched the design before the switches within 0.3 mV of
output common mode and 0.003 dB of gain (13.187 and 14.422 dB, extracted
core).

## Wake-up

With EN low every bias line sits at its rail, so waking is a matter of the
reference mirrors slewing their gate lines back. At ss_cold (the slowest
corner, power_down bench, extracted core) PB takes about 50 ns to come
down, because 20 µA must discharge some 2 pF of PMOS mirror gates. VGCM and
VBN follow it. VBP is the slowest line: 24 µA into the fixed loads' 6 pF of
gate, about 150 ns. M1 turns on before the loads do, so the output common
mode falls from VDD to about 0.3 V and the CMFB brings it back up. The IF
is within 0.5 dB at 224 ns and the common mode within 10 mV at 246 ns after
EN rises.

The bench's transient ends 350 ns after t = 0, so it measures wake-up up to
295 ns, against 246 ns at the slowest CI corner and 220 ns at the slowest
crossing (ss_cold_hv). A longer wake-up fails the run instead of giving a figure. That is
conservative against the row's 2 µs and keeps the run short.
