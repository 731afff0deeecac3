# Bench CPU time

**Seen.** `bash .ci/run` took 204 CPU minutes (user + sys) on 8 cores,
against the 150 allowed. Most of it went to the mismatch rows: 40
conversion runs and 40 isolation runs (10 samples at four corners), about
90 s each in CI. The model bench adds a transistor conversion run and a
transistor two-tone at eight runs (four corners, and the VOCMREF fault at
the same four).

**Cause.** Each of these transients started at the operating point, where
the LO is at zero, and ran 250 ns at a 10 ps largest step (the two-tone
600 ns). Only the last 100 ns (400 ns) are used: the two averages of the
settling check, the later one being the figures' window. The first 150 ns
(200 ns) only let the common-mode loop and the M1 gate bias follow the
running LO (design note "Noise bench: settling after the LO starts"), and
at the same step they cost as much per ns as the window. The step sets the
cost: a 250 ns run has 25,000 points, so every step is the 10 ps limit, at
about 2.2 ms of CPU each.

**Fix.** Each of these benches now runs twice, as the noise bench already
did.

1. A settling run starts at the operating point and runs 150 ns (the
   two-tone 200 ns) with trapezoidal steps of at most 40 ps and reltol
   1e-3. At its end the LO and the RF tones are all back at phase 0 (for
   the two-tone, the 5 MHz beat too). Every node voltage of its last point
   is kept.
2. The measured transient starts from that state (`.ic` of every node but
   those the test bed's sources hold and the models' internal ones), with
   the sign-off's step, reltol and gear. It runs exactly the two averages
   of the settling check, 100 ns (400 ns).

The checks are unchanged: both operating points must converge without
ngspice's transient fallback, and the cycle-averaged output common mode
and PCM must agree within 1 mV between the last 121 LO periods and the 121
before (484 for the two-tone). Both averages now lie in the measured run,
so whatever the coarse run leaves is still settling there and is counted.
The isolation bench became a command bench (fagim.isolation writes its
decks), because a plain deck cannot start a second transient from the
first one's state.

**Trials.** The conversion deck, run by hand at tt (nominal, extracted
core) with a settling run and then the measured 100 ns at 10 ps. The
offset is the output common mode over the measured run's first five LO
periods against its figures' window; the drifts are those of the bench's
check. CPU seconds of ngspice alone.

| settling run | its CPU | offset | drift, CM; PCM |
|---|---|---|---|
| none: 250 ns from the operating point (before) | | | −0.011; +0.020 mV |
| gear, 10 ps, reltol 1e-4, 150 ns | 34.1 s | +0.03 mV | −0.011; +0.019 mV |
| gear, 20 ps, reltol 1e-3, 150 ns | 18.6 s | | +0.22; +0.17 mV |
| gear, 40 ps, reltol 1e-4, 150 ns | 23.8 s | −1.6 mV | +0.37; +0.23 mV |
| gear, 40 ps, reltol 1e-3, 100 ns | 8.3 s | −5.5 mV | +1.14; +0.79 mV (fails) |
| trap, 80 ps, reltol 1e-3, 100 ns | 6.6 s | −3.6 mV | +0.73; +0.56 mV |
| trap, 40 ps, reltol 1e-2, 100 ns | 7.3 s | −0.6 mV | +0.06; +0.32 mV |
| trap, 40 ps, reltol 1e-3, 100 ns (chosen) | 8.7 s | −0.7 mV | +0.12; +0.24 mV |
| trap, 20 ps, reltol 1e-3, 100 ns | 12.6 s | +0.2 mV | −0.09; +0.13 mV |

The measured run took 21.5–24.5 s in each. The second row shows that the
restart from `.ic` itself is clean: with the settling run at
the measured run's own step, every figure came out as before within
0.0001 dB and 0.006 mV. Gear at coarse steps damps the LO at the quad
gates, so the averages that the switches rectify from it settle some mV
away. The trapezoidal rule keeps the LO's amplitude. Two other levers were
left alone. A single 250 ns run at a 20 ps largest step cost 32.8 s, but
it gave lo_amp_v 0.3897 V against 0.3991 V and a quad margin 5.8 mV higher.
KLU in place of Sparse made the measured run no faster (25.2 s against
24.5 s).

**Figures.** Before: `signoff sim signoff/mixer.toml conversion isolation
--corner tt,ss_hot,ff_cold,ss_cold --samples 3 -j 2` on a copy of the tree
before the change, and the same with `isolation --samples 0` for the
nominal isolation. After: the same commands on the change. All on the
extracted core. The nominal sample of each corner:

| corner | gain_db | lo_amp_v | quad_margin_mv | pmos_margin_mv | steered_share | vocm_err_mv | cm_drift_mv | power_mw | lo_if_db |
|---|---|---|---|---|---|---|---|---|---|
| tt, before | 13.1869 | 0.39912 | 205.45 | 151.69 | 0.25068 | 1.3117 | −0.011 | 3.5054 | 69.612 |
| tt, after | 13.1873 | 0.39912 | 205.45 | 151.68 | 0.25074 | 1.3406 | +0.116 | 3.5055 | 69.612 |
| ss_hot, before | 11.5032 | 0.37098 | 198.60 | 144.64 | 0.25189 | −1.4961 | −0.034 | 2.8361 | 70.433 |
| ss_hot, after | 11.5037 | 0.37098 | 198.61 | 144.58 | 0.25199 | −1.4382 | +0.177 | 2.8362 | 70.433 |
| ff_cold, before | 14.0116 | 0.41334 | 233.02 | 183.27 | 0.27057 | 3.3037 | −0.003 | 4.4730 | 69.207 |
| ff_cold, after | 14.0118 | 0.41334 | 233.12 | 183.26 | 0.27060 | 3.3144 | +0.079 | 4.4731 | 69.207 |
| ss_cold, before | 14.4218 | 0.40156 | 206.26 | 179.23 | 0.24849 | −1.3341 | −0.022 | 2.8439 | 69.526 |
| ss_cold, after | 14.4224 | 0.40155 | 206.18 | 179.22 | 0.24860 | −1.2915 | +0.106 | 2.8441 | 69.526 |

Over the three mismatch samples at each corner (24 conversion and 12
isolation runs) the largest changes were 0.0006 dB of gain, 0.067 mV of
vocm_err_mv, 0.11 mV of a margin, 0.00012 of steered_share and 0.002 dB of
lo_if_db. cm_drift_mv now reads +0.07 to +0.24 mV (−0.04 to 0 before) and
pcm_drift_mv +0.15 to +0.39 mV. This is what the coarse run leaves, well
within the check's 1 mV.

The model bench (`signoff sim signoff/mixer.toml model --corner CORNER
--samples 0 -j 1`, extracted core), before and after:

| corner | iip3_dbm | iip3_circuit_dbm | iip3_error_db | circuit_gain_db | gain_error_db |
|---|---|---|---|---|---|
| tt, before | −5.3439 | −5.2381 | 0.1058 | 13.187 | 0.0173 |
| tt, after | −5.3416 | −5.2379 | 0.1038 | 13.187 | 0.0169 |
| ss_hot, before | −6.0458 | −5.9883 | 0.0576 | 11.503 | 0.0053 |
| ss_hot, after | −6.0450 | −5.9881 | 0.0569 | 11.504 | 0.0057 |
| ff_cold, before | −5.2843 | −5.0429 | 0.2414 | 14.012 | 0.0278 |
| ff_cold, after | −5.2841 | −5.0433 | 0.2408 | 14.012 | 0.0280 |
| ss_cold, before | −7.0954 | −7.0401 | 0.0553 | 14.422 | 0.0985 |
| ss_cold, after | −7.0947 | −7.0405 | 0.0542 | 14.422 | 0.0990 |

**CPU.** The 28 conversion and isolation runs above took 1567 CPU seconds
before and 834 after: 56 s a run against 30 s (7.8 s settling, 21.6 s
measured). The model bench took 1439 s before and 1108 s after over the
four corners (378 s and 284 s at tt). At CI's 90 s a mismatch run, the 80
mismatch runs should save about 56 CPU minutes and the four nominal
conversion runs 3. Taking the model bench at the same ratio of CI's time to
ours (1.6), its eight runs should save about 18, so CI should come to about
127 CPU minutes. No CI run has checked that estimate yet.

## Settling run too short at ss_cold with IREF +20 %

**Seen:** `make crossings` on tree dfe12ca, with a settling run of 100 ns:
at ss_cold with IREF 24 uA, PCM still drifted 2.34 mV between the two
windows of the nominal run and 2.53 mV in a sample, and 7 of the 88
conversion runs at IREF +-20 % failed. The 250 ns bench had passed there.

**Cause:** with the reference 20 % high the steered loads sit near their
rail and the common-mode loop settles slowest. The 100 ns settling run and
the 100 ns measured run put the two windows at 100-150 ns and 150-200 ns,
50 ns earlier than in the 250 ns bench.

**Fix:** the settling run is 150 ns (363 LO and 366 RF periods, so both
are back at phase 0), which puts the windows where the 250 ns bench had
them. At ss_cold with IREF 24 uA the nominal run and three samples then
settle (PCM drift 0.57 mV, `signoff sim signoff/mixer.toml conversion
--corner ss_cold --at iref=24u --samples 3`, extracted core). The
settling run costs about 4 s more a run.

## The drawn blocks doubled every whole-mixer run

**Seen:** with lo_buffer, cmfb, bias_gen and enable extracted beside the
core, the conversion bench at tt took 112 s alone on the machine, against
55 s with the core alone extracted (`signoff sim signoff/mixer.toml
conversion --corner tt --samples 0 -j 1`, tree 8facc5f and a copy with only
the core's layout key). The figures window kept its 10,008 points: the step
is held by the 10 ps limit, not by the circuit.

**Cause:** the extraction lists every finger and every row-end dummy as a
device of its own. The MOS count went from about 220 (core fingers and the
schematic blocks' ng instances) to 440, and the reference strings from 4
rppd to 20, each an OSDI device with its own nodes. Each step costs about
twice as much. Added one at a time to the core, lo_buffer and bias_gen cost
the most (13 s and 11 s with four runs sharing the machine), cmfb 5 s and
enable nothing.

**Fix:** the transient decks take ngspice's KLU solver (`.option klu`,
fagim.transient.KLU): 82 s instead of 112 s at tt, and the same figures to
the last printed digit in conversion (13.0886 dB), isolation (70.127 dB),
power_down (0.186 us, 0.0341 uA) and the noise bench's transients
(10.201 dB). The .ac and .noise decks of the noise bench keep the default
solver, since KLU breaks .noise. The windows were not shortened.

## CI over 30 minutes with every block extracted

**Seen:** `bash .ci/run` on a clean clone of c9ad2e2 (8 cores, nothing else
running) took 2647 s and 279 CPU minutes, every configuration SIGNOFF PASS.
The mixer's spec check took 1702 s (conversion 44 runs, 4245 s of run time
in all; isolation 40 runs, 4649 s; the model bench 4 runs of about 680 s,
two cores each during its two-tone; power_down 4 runs, 765 s; noise
402 s), and its faults about 18 minutes: signoff shared the 8 jobs among
the three faults, so the model fault ran its four corners two at a time,
in two rounds of about 8 minutes.

**Tried:**

- The mixer's run at 12 jobs, so that each fault gets four: the model
  fault then runs its corners in one round.
- The measured runs' largest step at 20 ps instead of 10 ps: the LO at
  the quad gates read 2.3 % low (0.364 V against 0.3726 V) and the gain
  0.04 dB low at tt. Rejected.
- The isolation bench's window checked on its own two halves (60 LO
  periods each, at 0.50 mV, the conversion bench's slope of 1 mV per 121
  periods), so that its measured run is one window: the output common
  mode moved 0.51 mV (window at 150 ns) and 0.53 mV (window at 200 ns,
  after a 200 ns settling run) between the halves at ss_hot. Both windows
  start at the handover from the coarse run, which the conversion bench's
  first measured IF period takes up. Rejected.

With the mixer's run at 12 jobs, CI on 3ee416d took 2339 s and 295 CPU
minutes: the spec check 1793 s (the oversubscribed machine costs it about
5 %), the faults 523 s, with the model fault's four corners in one round.
What is left is the cost of the devices themselves. The rows' samples and
windows were kept; CI's time stands in signoff/pending (ci-time).
