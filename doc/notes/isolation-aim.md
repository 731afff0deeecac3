# LO-to-IF isolation 38.6 dB at tt, under the 40 dB aim

**Shown by:** `signoff sim signoff/mixer.toml isolation --corner tt -j 2`:
worst of 10 samples 38.61 dB (sample 6; limit 35). ss_hot 40.2, ff_cold 37.6,
ss_cold 38.4 dB, sample 6 the worst at each.

**Cause:** M1/M2 mismatch in the frozen core. Sample 6 rerun with mismatch
switched off (mm_ok = 0) in `lo_input`, `lo_buffer` and `bias_gen`, the last
blocks instantiated: 39.29 dB, 0.7 dB from the LO path (the leak moved by 8 %,
so the core's draws were kept). With M1/M2 alone switched off: 78 dB (the later instances then draw
other values). The kit draws a 2 nm sigma of channel length for each instance
whatever its area, about 3 % of M1's current at a 71 nm effective length, and
(4/pi) x that DC difference into the output capacitance is the leak. In the
isolation bench's samples at L = 0.13u the draws moved M1 against M2 by up to
7 % (the figure the gm cell gave with the 38.6 dB run).

**Fix:** none in the LO path, which is balanced (its mismatch costs 0.7 dB).
The core (frozen) would need M1/M2 as several interleaved instances (each with
its own draw, as the extracted fingers may come out), or a longer L.

**Fix (in the core):** M1/M2 at L = 0.2u (W = 60u): the same channel-length
draw is half as large against 0.141 um. `signoff sim signoff/mixer.toml
isolation --corner tt -j 6` then gave a worst of 43.1 dB over the same 10
samples (sample 6 again the worst).

## With the power-down switches

CI on 0a040b0 (extracted core, the power-down devices in) gives a worst of
40.06 dB over the 10 samples, again at ff_cold sample 4, against 39.75 dB
in CI on 423d77f. The 40 dB aim is met there by 0.06 dB, less than that
change, so it stays open in the pending list. The cause of the change was
not looked into: the new devices carry mismatch draws of their own, and the
clamp, active at ff_cold, now has switches in its strings.

## With every block drawn

CI on c9ad2e2, with the LO buffer, the CMFB amplifier, the bias generator
and the enable cell extracted beside the core, gave 39.91 dB at ff_cold
sample 4 (41.45 dB at tt, 43.92 dB at ss_hot, 41.14 dB at ss_cold, worst of
10 samples each): the aim is missed by 0.09 dB, where it was met by
0.06 dB with the core alone extracted. The LO at the quad gates fell 7 %
with the drawn buffer, which moves the quad's commutation of the DC
difference at its inputs; the cause of the last 0.15 dB has not been
separated from the new mismatch draws of the drawn blocks' devices.
