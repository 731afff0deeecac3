# Drawn core: the first DRC run of layout/mixer_core.py

**Seen.** The first `signoff run signoff/core.toml --only drc,lvs` matched in
LVS but failed DRC in five rules: V1.a (112 cuts not 0.19 µm), V2.a (14),
V1.b (74 pairs of Via1 under 0.22 µm apart), V1.c1 (4 Metal1 endcaps under
0.05 µm) and M1.b (113 places, all 0.08 µm under the diffusion of the load
rows and along the lower gate buses).

**Cause.** (1) The script centred the stacks of cuts in each band and wrote
each edge rounded to the 5 nm grid on its own: a centre off the grid gave
cuts of 0.185 or 0.195 µm, spacings of 0.215 µm and endcaps of 0.045 µm.
(2) A gate bus below a row was placed from its contacts (0.05 µm beyond
them), which left it 0.16 µm from the ends of the source/drain strips,
where the bus above the row, placed the same way, had 0.20 µm.

**Fix.** Cut centres are snapped to the grid before the cut is drawn, the
Via1 stacks step 0.42 µm (0.23 µm between cuts), and both gate buses are
placed from the diffusion edge: 0.2 to 0.5 µm beyond it, the same above and
below (the end dummies' Metal1 follows). The next run had no DRC violation
and the same LVS match.
