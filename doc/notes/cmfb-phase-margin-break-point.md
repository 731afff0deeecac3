# CMFB: phase margin read at the wrong break point

**Seen.** cmfb_loop broke the loop at PCM, between the amplifier's output
and the steered gates. Broken instead at the gate of XM1, the pair device
on VOCM, the same circuits read far less margin. These runs used
`signoff sim signoff/mixer.toml cmfb_loop --corner C --schematic --samples 0`,
with the PCM bench and with the gate bench:

| Tree (schematic core) | Corner | PCM break, balanced / switched | Gate break, balanced / switched |
|---|---|---|---|
| af1589b | tt | 92.0 / 99.6 deg | 49.0 / 51.9 deg |
| af1589b | ff_cold | 78.3 / 95.7 deg | 42.3 / 44.7 deg |
| af1589b | ss_hot | 99.3 / 100.8 deg | 54.3 / 57.6 deg |
| af1589b | ss_cold | 93.4 / 93.7 deg | 50.3 / 54.0 deg |
| 328af9c | ff_cold | -70.7 / 80.4 deg | 37.5 / 40.9 deg |
| 328af9c | tt | | 46.3 / 50.0 deg |
| 328af9c | ss_hot | | 54.4 / 57.7 deg |
| 328af9c | ss_cold | | 48.9 / 53.2 deg |

On af1589b the gate bench was the new fagim.cmfb_loop and fagim.netlist,
copied into an export of that tree. So on its schematic core the design of
af1589b misses the 50 deg of cmfb_phase_margin at tt and ff_cold when the
loop is broken where every path passes, while the PCM break passed it with
28 deg to spare. On the trial core of 328af9c (bleeders, loads at half
current and L = 2u) the PCM reading at ff_cold is negative. Its phase rises by
180 deg between 0.3 and 3 MHz, together with a gain peak, which marks a
pole pair in the right half plane of the PCM reading itself.

A closed-loop check agrees with the gate break. A 1 mV step in series
between VOCM and XM1's gate (the probe's place, in a transient of the
bench's deck) moves VOCM by the loop's closed-loop response. The overshoot
gives the damping of a second-order loop, and its phase margin follows
from PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). On 328af9c
with the former `cmfb`:

| Corner, case | Overshoot | Second-order margin | Gate break | PCM break |
|---|---|---|---|---|
| tt, balanced | 23.0 % | 45.3 deg | 46.3 deg | |
| tt, switched | 18.2 % | 49.9 deg | 50.0 deg | |
| ff_cold, balanced | 35.1 % | 34.9 deg | 37.5 deg | -70.7 deg |
| ff_cold, switched | 29.9 % | 39.2 deg | 40.9 deg | 80.4 deg |

**Cause.** The Miller capacitor C_c runs from PCM to VOCM, and VOCM is both
the steered stage's output and the amplifier's input. A break at PCM
leaves the local loop VOCM, pair, PCM, C_c, VOCM closed, so Tian's figure
there is the return ratio of the steered stage with that loop closed
around the amplifier, not the return ratio of the whole loop. Its 1 + T
still vanishes at the closed loop's poles, but its phase at 0 dB is no
phase margin. The gate of XM1 is passed by every path, C_c's included, so
the return ratio there is the textbook single-loop one.

On the trial core the fault is also in the circuit, not only in the
reading. The old compensation had no nulling resistor, so C_c left a
right-half-plane zero at gm_st / (2 pi C_c), and the 8u x 4u NMOS mirror
put 0.46 pF on NC, a pole-zero pair near 40 MHz in half of the signal.
The trial core takes a little more from it (37.5 deg at ff_cold against
42.3 deg on af1589b).

**Fix.** cmfb_loop now derives a copy of `cmfb` with XM1's gate on a port
of its own (fagim.netlist.split_gate) and puts Tian's probe between VOCM
and that gate. It fails if the amplifier has no MOS with its gate on VOCM
or more than one. The compensation was redesigned for 60 deg at every
corner on the gate break. Trials at ff_cold, balanced, the worst case
(328af9c, schematic):

| XM8, XM9 | R_z | C_c | Phase margin | Unity gain |
|---|---|---|---|---|
| 8u x 4u | none | 34u x 34u | 37.5 deg | 22.4 MHz |
| 2u x 1u | none | 34u x 34u | 47.3 deg | 23.7 MHz |
| 2u x 1u | 1 kOhm (ideal) | 34u x 34u | 58.4 deg | 24.2 MHz |
| 2u x 1u | 2 kOhm (ideal) | 34u x 34u | 67.7 deg | 26.2 MHz |
| 2u x 1u | 3 kOhm (ideal) | 34u x 34u | 73.3 deg | 31.2 MHz |
| 2u x 1u | 4 kOhm (ideal) | 34u x 34u | 60.7 deg | 46.3 MHz |
| 2u x 2u | rppd 1u x 11.5u | 34u x 34u | 70.8 deg | 28.6 MHz |
| 2u x 2u | rppd 1u x 9.5u | 30u x 30u | 56.2 deg | 32.0 MHz |
| 2u x 2u | rppd 1u x 9.5u | 40u x 40u | 81.1 deg | 20.3 MHz |
| 2u x 2u | rppd 1u x 9.5u | 34u x 34u | 68.1 deg | 26.6 MHz |

Above 3 kOhm the zero falls under the crossing, the gain flattens and the
crossing runs out to the poles above. The 2u x 2u mirror was kept over
2u x 1u because its larger V_GS brings NC nearer PCM, and the VOCM error
spans +3.5 to -3.0 mV over the corners instead of +5.9 to -2.8 mV. The
rppd of 9.5 um (2.25 kOhm at ff_cold, 2.78 kOhm at ss_hot) was kept over
11.5 um for gain margin (8.4 dB against 7.2 dB at ff_cold). The 40u x 40u
capacitor gives more margin but puts the crossing at 9.0 MHz at ss_hot, and
the 30u x 30u one misses 60 deg. The tail and the block's 40 uA are
unchanged.

With the new compensation the gate break gives 68.1 deg at least (ff_cold,
balanced) and 57.3 dB of DC gain at least (ss_hot, switched); the design
note "The common-mode feedback loop" has the table. The step check at tt
and ff_cold gives 1.1 % of overshoot at most (ff_cold, balanced), a
second-order margin of 70.6 to 72.6 deg against 68.1 to 79.3 deg from the
gate break, and VOCM within 1 % of its step 20 to 35 ns after it. Above
about 70 deg a second-order loop overshoots by less than 1.5 %, so there
the step only confirms that the loop is well damped. With the LO running,
the conversion bench at tt, ss_hot, ff_cold and ss_cold (schematic,
`--samples 0`) gives cm_drift_mv of -0.026 to -0.002, and startup settles
within the supply ramp at tt and ss_cold.
