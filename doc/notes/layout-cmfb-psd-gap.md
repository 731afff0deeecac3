# Drawn CMFB amplifier: pSD gap between the middle PMOS rows

**Seen.** The first `signoff run signoff/cmfb.toml --only drc,lvs` matched in
LVS and failed DRC once, pSD.b (pSD space 0.31 µm) between the two B rows of
the PMOS mirrors.

**Cause.** The B rows face each other with no gate bus between them, 0.8 µm
apart. Each pmos PCell draws its pSD 0.3 µm beyond its diffusion, which left
0.2 µm between the two.

**Fix.** One pSD box covers the gap from row to row, so the two implants
merge. The next run had no DRC violation and the same LVS match.
