# The CMFB turns the transconductor's even order into third-order products

**Seen:** with the LO harmonics in and the common mode held by an ideal
current loop, the model's IIP3 was -5.6 dBm at ff_cold against -3.86 dBm
for the transistor two-tone (-4.02 dBm with reltol 1e-5), while tt, ss_hot
and ss_cold agreed within 0.7 dB (scratch runs of the model bench's stages,
extracted core). A scratch transistor two-tone at ff_cold with 100 pF added
from PCM to VDD, which slows the CMFB loop about a hundred times, gave
-6.1 to -6.5 dBm: the loop itself moves IIP3 by more than 2 dB there.

**Cause:** M1's square-law term is common to both sides, so the first
model, fitted to the odd part alone, dropped it. In the transistors it
makes the two tones' beat (5 MHz) and sums (40-50 MHz) as common-mode
current at the outputs; the CMFB answers them on PCM, and the steered loads,
whose drain conductance moves with their gate, mix those common-mode
signals with the IF tones into products at 15 and 30 MHz, against the
output's own third-order products. An ideal common-mode current loop has
no such path.

**Fix:** the model keeps the transconductor's even term g2 (fitted from the
even part of the same sweep), carries the CMFB amplifier as its transfer
from VOCM to PCM (two zeros over two poles, fitted from an .ac of the cmfb
cell on the extracted core's VOCM and PCM: 59-83 V/V over the corners,
poles near 170 kHz and 58 MHz at tt, 3 % rms misfit from 100 kHz to
1 GHz), and fits the loads'
current against V_SD and PCM with the cross terms. The model bench's
comparison with the transistor two-tone at each corner is in the model
bench's figures (iip3_error_db).
