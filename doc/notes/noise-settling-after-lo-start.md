# Noise bench: settling after the LO starts

**Failure.** `signoff sim signoff/mixer.toml noise --corner ss_hot` stopped:
the cycle-averaged output common mode still moved −2.19 mV between the last
two spans of 60 LO periods (limit 2 mV). The bench ran one 100 ns transient
from the operating point and took its figures from the last 50 ns. At tt
it passed with +0.58 mV on PCM.

**Seen.** The same deck run for 400 ns at ss_hot (extracted core), with its
waveforms averaged over each LO period:

- The operating point has the LO at zero. Both switches of each pair
  conduct at the LO common mode, the common-source nodes sit at 216.7 mV,
  and M1 + M2 carry 1368 µA, as the loads do (1103 µA fixed, 265 µA
  steered). PCM is 472.3 mV and the output common mode 586.5 mV.
- Once the LO runs, each common-source node rides on the switch that is
  on. Its average rises to 267–273 mV, and M1 and M2, 50 mV further from
  triode, draw 1457 µA (+6.5 %). The loads still give 1368 µA. The 89 µA
  that they lack pull the output common mode down to 538.3 mV within
  4.5 ns.
- The CMFB takes PCM down to 425.3 mV at 25 ns. The output common mode
  overshoots to 590.8 mV at 45 ns, 4.9 mV over the 585.9 mV that it settles
  at. From 60 ns on, what is left decays with τ ≈ 19 ns.
- Behind that is the M1 gate bias. The running LO pulls GP and GN 1.74 mV
  low (511.65 → 509.91 mV), through the 20 kΩ rppd of rf_input and the 1 pF
  coupling capacitor, with τ = 33 ns. PCM follows it: at 100 ns 0.51 mV of
  PCM's move is still to come, with the same 33 ns. PCM ends at 433.7 mV,
  38.6 mV under its operating point.

The bench's check, taken at the end of runs of different length from the
operating point (output common mode; PCM):

| run | ss_hot | ss_hot_bcs | tt, 85 °C | tt | other crossings, ss_cold, ff_cold |
|---|---|---|---|---|---|
| 100 ns | −2.19; +1.26 mV | −1.51; +0.68 mV | −1.03; +0.56 mV | +0.08; +0.58 mV | within 0.92 mV |
| 125 ns | −0.24; +0.34 mV | | | | within 0.45 mV everywhere |
| 150 ns | −0.07; +0.18 mV | | | | within 0.19 mV everywhere |

The conversion bench starts the same way but runs 250 ns. At 250 ns the same
check gives under 0.012 mV at every corner above.

**Cause.** The cause is the bench, not the circuit. The bench starts its only
transient at an operating point that is not the state with the LO running.
At ss_hot that state is 38.6 mV of PCM away, and the move excites the M1 gate
bias's 33 ns as well. Only 50 ns were left before the window. The circuit
settles; it needs 125–150 ns after the LO starts.

**Fix.** The bench now uses two runs.

1. A settling run starts at the operating point. It uses a 20 ps largest
   step and reltol 1e-3; the sign-off uses 1e-4. It runs 150 ns, which is
   363 LO periods and 366 RF periods. At its end the LO and the RF tone are
   both back at phase 0. The run writes its last state to `settle.raw`.
2. The measured transient uses the same 5 ps step as before and starts from
   that state (`.ic` of every node but the models' internal ones). It runs
   80.2 ns: 73 LO periods, then the 121-period window, which starts at LO
   phase 0 as before.

The coarser run leaves PCM 1.1 mV and the common-source average 2 mV off the
fine run's values at 150 ns (ss_hot). The measured run takes this up in its
first 30 ns.

The quad-gate voltages that the window gives were compared with a long fine
run from the operating point (400 ns at ss_hot, 300 ns at tt). They differ by
0.021 mV at ss_hot and 0.030 mV at tt; the old 100 ns bench was 0.081 mV off
at tt. The gain agrees within 0.001 dB.

Results on the extracted core, one corner at a time. Each share is given as
its thermal plus flicker parts:

| corner | settle_drift_mv | nf_dsb_db | gm | quad | load | R_D |
|---|---|---|---|---|---|---|
| tt | −0.127 (was +0.584) | 11.191 (was 11.191) | 2.38 + 0.00 | 1.00 + 1.15 | 4.22 + 3.02 | 0.36 + 0 |
| ss_hot | +0.157 (stopped) | 12.904 | 3.30 + 0.00 | 1.73 + 2.28 | 6.35 + 4.27 | 0.58 + 0 |
| ff_cold | +0.033 | 9.949 | 1.82 + 0.00 | 0.66 + 0.70 | 3.08 + 2.32 | 0.26 + 0 |
| ss_cold | −0.114 | 10.169 | 1.85 + 0.00 | 0.67 + 0.83 | 3.25 + 2.52 | 0.24 + 0 |

At tt the transient part costs about 5 s more: 39–42 s before, against
16–18 s for the settling run and 28–31 s for the measured run. The whole
bench went from 70 s to 74 s on a shared machine. A single 150 ns transient
from the operating point would have cost 21 s more (0.42 s per ns at 5 ps).
