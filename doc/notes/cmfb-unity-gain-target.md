# CMFB: the 1-4 MHz unity-gain target does not describe the Miller loop

**Seen.** The plan puts the CMFB unity gain at 1-4 MHz, below the output
common-mode pole (Fagim architecture, Budgets, "CMFB loop"). With the
compensation capacitor from PCM to VOCM, cmfb_loop reads a 0 dB crossing
of 48-90 MHz at the four corners, with phase margins of 91-102 deg.

**Cause.** The 1-4 MHz figure assumed the capacitor from PCM to ground, with
the output pole non-dominant. As a Miller capacitor across the steered
stage it splits the poles. VOCM is also the amplifier's input, so the
capacitor feeds VOCM forward into PCM: broken at PCM, the loop gain has a
left-half-plane zero at gm1/(2 pi Cc) and crosses near
gm_st Cc / (2 pi (C_PCM + Cc)(C_out + Cc)), not at gm1/(2 pi Cc).

**Fix (restated target).** Closed, the loop's dominant pole is at
f_u = gm1/(2 pi Cc) and the second at f_2 = gm_st Cc / (2 pi (C_PCM C_out +
Cc (C_PCM + C_out))), which tends to gm_st/(2 pi (C_PCM + C_out)) for large
Cc. The target is f_2 >= 4 f_u (a real pole pair), f_u well above 1 MHz
for a start-up within 1 us, and Tian's crossing below the mirror nodes
(~120 MHz) with >= 60 deg of margin. With Cc = 1.73 pF: f_u ~ 23 MHz and
f_2 ~ 97 MHz at tt by hand; cmfb_loop 91-102 deg; a 40 uA common-mode step
at tt settles within 0.5 mV in 47 ns. The architecture's "CMFB loop" budget
should carry this restated target.
