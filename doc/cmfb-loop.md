# The common-mode feedback loop

A design note on `cells/cmfb.spice`: the loop's poles, zero and DC gain by
hand, beside what the benches give. The failure that led to this form of
the target is in doc/notes/cmfb-unity-gain-target.md.

## The loop gain

Broken at PCM, with gm1 the pair's transconductance, gm_st that of both
steered load PMOS, C_PCM their gates, and C_out the output common mode
(1 pF per side in the bench):

    T(s) = (gm1 + s Cc)(gm_st - s Cc) / ((G_PCM + s(C_PCM + Cc)) (G_out + s(C_out + Cc)))

Cc sits between PCM and VOCM, which is both the amplifier's input and the
steered stage's output.

## Closed loop

The dominant pole is at

    f_u = gm1 / (2 pi Cc)  ~ 0.25 mS / (2 pi 1.73 pF) ~ 23 MHz at tt,

and the second at

    f_2 = gm_st Cc / (2 pi (C_PCM C_out + Cc (C_PCM + C_out)))
        -> gm_st / (2 pi (C_PCM + C_out))   for Cc >> C_PCM
        ~ 3.2 mS * 1.73 pF / (2 pi * 9 pF^2) ~ 97 MHz at tt,

by hand a real pair (f_2 > 4 f_u). Simulated at tt (schematic, before the
core was drawn), a 40 uA common-mode current step into the outputs moves
VOCM by 14 mV; it is back within 0.5 mV after 47 ns, with a 1.9 mV
undershoot.

## Broken at PCM

T has its dominant pole at PCM, the output pole, the zero at f_u where Cc
takes over from gm1, and crosses 0 dB near

    gm_st Cc / (2 pi (C_PCM + Cc)(C_out + Cc)) ~ 70 MHz

with about -90 deg of phase. Above it: NA and NB near 120 MHz; NC (0.46 pF
of long NMOS gates on 0.11 mS) near 40 MHz, a pole-zero pair an octave
apart in half of the signal, about 20 deg by hand; the right-half-plane
zero gm_st/(2 pi Cc) near 300 MHz.

## DC loop gain

(gm1 r_PCM)(gm_st R_out,cm) ~ 38 dB + 20 dB at tt. The cmfb_loop bench
prints the phase margin, the unity-gain frequency and the DC gain at every
corner (own row cmfb_dc_gain, at least 40 dB).
