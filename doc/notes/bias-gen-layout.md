# Drawn bias generator: the first DRC run and the string units

## One-contact gate buses under the Metal1 area rule

**Seen.** The first `signoff run signoff/bias_gen.toml --only drc,lvs` on
layout/bias_gen.py matched in LVS but failed M1.d (Metal1 area at least
0.09 µm²) in 14 places, all on the row axis.

**Cause.** A gate bus from `row` spans its contacts plus 0.05 µm. A
single-finger device shorter than 0.6 µm has one contact, so its bus is
0.26 x 0.3 µm (0.078 µm²). The core has no such device; the bias generator
has 14 (the pulls, the gate switches, XM9, XM7, XMQ and XMQS2).

**Fix.** The script widens every bus under 0.36 µm to 0.36 µm about its
centre. The next run had no DRC violation and the same LVS match.

## The heads of a segmented string

The two reference strings are drawn in matched units, and every rppd unit
brings its own heads. An .op of one rppd at 10 and at 20 µm (tt, 0.5 µm
wide) gave 5218 and 10296 Ohm: 507.8 Ohm/µm of body and 140 Ohm of heads
a unit. Units of a plain 1/11 of the twin's 36.93 µm would have added ten
heads' worth (1.4 kOhm, 7 %) to the string, so the units are sized on
resistance: 11 units of 3.13 µm (19.03 kOhm, as RA + RC) and 9 units of
4.435 µm for VOCMREF (21.53 kOhm). RC is 2 units, 0.9 % under its old
share, and RO1 4 units, 0.7 % over.

The heads do not follow the sheet resistance over the corners, and their
temperature coefficient is of the other sign, so the segmented strings
track the single R_R of lo_buffer a little less closely. The bench of
signoff/bias_gen.toml on the schematic before and after the split of the
strings and of the IREF mirror units (`signoff sim ... --schematic`):

| Corner | VOCMREF before (V) | after (V) | VBN feed before (µA) | after (µA) |
|---|---|---|---|---|
| tt | 0.72935 | 0.72953 | 19.915 | 19.881 |
| ss_hot | 0.59518 | 0.59842 | 19.174 | 19.147 |
| ff_cold | 0.83613 | 0.83412 | 20.851 | 20.805 |

VOCMREF, and with it the output common mode, moves by 3.2 mV at ss_hot
and 2.0 mV at ff_cold. At tt the whole mixer's conversion bench on the
extracted bias generator gave 13.180 dB and an output common mode of
0.7308 V, against 13.187 dB and 0.7307 V with the old schematic.
