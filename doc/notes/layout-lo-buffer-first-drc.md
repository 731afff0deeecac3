# Drawn LO buffer: the first DRC run of layout/lo_buffer.py

**Seen.** The first `signoff run signoff/lo_buffer.toml --only drc,lvs`
matched in LVS but failed DRC in two rules: pSD.b (one place, 0.21 µm
between the pSD of XSPX's row and that of the XMPX/XMPY row, against
0.31 µm) and M1.d (two gate buses of 0.078 µm², against 0.09 µm²).

**Cause.** (1) XSPX's row was placed 0.57 µm from the mirror row, so the
PCells' own pSD, which reaches 0.18 µm beyond the diffusion, came closer
than pSD.b allows. (2) XSCS and XSPX have one gate contact each. The
helpers' bus is the contact's width plus 0.05 µm a side, 0.26 × 0.3 µm.

**Fix.** XSPX's row moved 0.2 µm further off (0.77 µm of diffusion gap),
and the script widens a one-finger gate bus to 0.4 µm under its Via1. The
next run had no DRC violation and the same LVS match.
