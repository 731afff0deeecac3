# The common-mode feedback loop

The output common mode is held at VOCMREF by the steered PMOS of the core,
whose gates are on PCM: the steered part of each load (XM9, XM10 in
`load`) and the steered part of the bleeders into the common-source nodes
(XBS1, XBS2 in `gm`), whose current reaches the outputs through the quad. The `cmfb`
amplifier compares VOCM, the centre tap of R_D, with VOCMREF and drives
PCM. When VOCM rises, PCM rises, the steered devices carry less current
and VOCM falls again.

## The amplifier

`cmfb` is a symmetrical OTA. The NMOS pair (XM1 on VOCM, XM2 on VOCMREF)
works into PMOS diodes. The VOCM side is mirrored up into PCM (XM6), and
the VOCMREF side is mirrored twice, through XM7 and the NMOS mirror XM8,
XM9, down out of PCM. A Miller capacitor C_c with a nulling resistor R_z
in series runs from PCM to VOCM. The block draws 40 uA: a 20 uA tail and
two 10 uA output branches.

We use this form because PCM sits a steered PMOS V_SG below VDD, which is
only 0.34 V at the slow corners with the quad switched. A five-transistor
stage would put PCM on the pair's drain, above the tail node, and the pair
would leave saturation there (the note "CMFB: loop gain lost at the slow
corners"). Here the pair's drains sit a PMOS V_SG below VDD, and PCM only
needs one NMOS V_DSsat.

## Where the loop is broken

The cmfb_loop bench breaks the loop at the gate of XM1, the one device
whose gate is on VOCM. It derives a copy of `cmfb` with that gate on a port
of its own and puts Tian's probe between VOCM and the gate. Every path
around the loop passes through this gate, so the bench reads the loop's
return ratio. The bench fails if the amplifier has no such device or more
than one.

Note that PCM is not a valid break point. C_c also runs from PCM back to
VOCM, which is the amplifier's own input, so a break at PCM leaves a local
loop (VOCM, pair, PCM, C_c, VOCM) closed, and the margin read there is not
that of the loop. The note "CMFB: phase margin read at the wrong break
point" has the figures.

## Loop gain

Let gm1 be the pair's transconductance (the 1:1 mirrors give all of it at
PCM), r_PCM the output resistance at PCM, C_PCM the steered gates on PCM,
gm_st the transconductance of all four steered devices, and R_out and C_out
the resistance and capacitance of the output common mode, both sides
together, with the bench's 1 pF on each output. Ignoring the mirror nodes,

    T(s) = gm1 r_PCM gm_st R_out (1 + s C_c (R_z - 1/gm_st))
           / ((1 + s/p1)(1 + s/p2)(1 + s/p3))

with the dominant pole split down by C_c, the output pole split up, and a
third pole from R_z:

    p1 = 1 / (gm_st R_out r_PCM C_c)
    p2 ~ gm_st C_c / (C_PCM C_out + C_c (C_PCM + C_out))
    p3 ~ 1 / (R_z C_PCM)

T crosses 0 dB near f_u = gm1 / (2 pi C_c). Without R_z the zero is
gm_st / (2 pi C_c) in the right half plane. With R_z above 1/gm_st it
moves into the left half plane, where it gives back phase near f_u.

Two more pole pairs lie above f_u. The diodes put NA and NB near 120 MHz,
and NC carries half of the signal, so its pole (gm of XM8 over the gates of
XM8 and XM9) comes with a zero an octave above it. With the former 8u x 4u
NMOS mirror (0.46 pF of gates) that pair sat near 40 MHz and cost about
12 deg at ff_cold by hand. At 2u x 2u it is at 150 MHz or above.

### By hand at tt

The operating point of the cmfb_loop balanced case at tt (schematic core)
gives the following values. C_out is read from the output common mode's
impedance with PCM held at AC ground.

| Quantity | Value |
|---|---|
| gm1 | 0.246 mS |
| r_PCM (XM6 and XM9 in parallel) | 345 kOhm |
| gm_st (2 x 0.63 mS loads, 2 x 0.64 mS bleeders) | 2.54 mS |
| R_out | 8.5 kOhm |
| C_PCM (four steered gates) | 1.05 pF |
| C_out | 3.4 pF |
| C_c (cap_cmim 34u x 34u) | 1.73 pF |
| R_z (rppd 1u x 9.5u) | 2.5 kOhm |

So f_u ~ 23 MHz, p2 ~ 62 MHz, p3 ~ 61 MHz and the zero is at
1 / (2 pi C_c (R_z - 1/gm_st)) ~ 43 MHz. At the bench's 18 MHz crossing,
p2 and p3 cost about 16 deg each, and the zero gives back 23 deg. NA and NB
cost 9 deg and NC 3 deg, which leaves about 69 deg by hand against 75 deg
from the bench.

The DC loop gain is (gm1 r_PCM)(gm_st R_out), about 39 dB + 27 dB by hand,
and 63.8 dB from the bench.

## Results

The bench prints the phase margin, the unity-gain frequency and the DC gain
at every corner, with the quad balanced and fully switched. The row
cmfb_phase_margin asks for at least 50 deg and the project's own row
cmfb_dc_gain for at least 40 dB. We design for 60 deg and 46 dB. The table
comes from `signoff sim signoff/mixer.toml cmfb_loop --corner C --schematic
--samples 0` on tree 328af9c with this `cmfb`, which simulates the
schematic core (bleeders, fixed loads at L = 2u, wiring estimates in
mixer_core).

| Corner | Case | Phase margin | Unity gain | DC gain | VOCM - VOCMREF |
|---|---|---|---|---|---|
| tt | balanced | 75.3 deg | 18.0 MHz | 63.8 dB | 1.5 mV |
| tt | switched | 79.3 deg | 18.0 MHz | 62.7 dB | 0.4 mV |
| ff_cold | balanced | 68.1 deg | 26.6 MHz | 67.3 dB | 3.5 mV |
| ff_cold | switched | 72.5 deg | 26.9 MHz | 67.3 dB | 2.7 mV |
| ss_hot | balanced | 80.5 deg | 12.1 MHz | 59.1 dB | -1.3 mV |
| ss_hot | switched | 83.8 deg | 12.0 MHz | 57.3 dB | -3.0 mV |
| ss_cold | balanced | 80.4 deg | 17.6 MHz | 62.7 dB | -1.0 mV |
| ss_cold | switched | 85.6 deg | 18.0 MHz | 63.1 dB | -2.5 mV |

The gain margin of the same loop gains is 8.4 dB at least (ff_cold,
switched, at 91 MHz). The remaining VOCM error is mostly systematic. XM9
sees PCM on its drain and XM8 sees NC, and the difference in V_DS unbalances
the mirror, from +3.5 mV at ff_cold (PCM 0.74 V) to -3.0 mV at ss_hot (PCM
0.34 V).

With the LO running, the conversion bench at tt (same tree, schematic)
gives vocm_err_mv = 1.1 and cm_drift_mv = -0.009. The output common mode
dips 14 mV as the LO starts, overshoots by about 1 mV and is within 0.2 mV
of its final value after 100 ns. The mismatch samples of the conversion bench at
ss_hot and ff_cold (10 each) give a VOCM error from -3.3 to 6.3 mV.
