# Drawn core: OUTP and OUTN wiring capacitance 2 % apart in the first cut

**Seen.** The first extraction that passed DRC and LVS gave CSP 45.47 fF
and CSN 45.53 fF of wiring capacitance, but OUTP 91.96 fF against OUTN
90.12 fF: OUTP had 1.3 fF more to VDD and 1.2 fF more to VSS.

**Cause.** (1) The load rows' unit order (7 8 7 8 9 10 7 8 | 8 7 10 9 8 7 8
7) was mirror-symmetric, so mirrored about the axis an OUTP column stays an
OUTP column: the OUTP trunk crossed OUTN drain strips where the OUTN trunk
crossed its own. (2) Both outputs' bands took the same place in both load
rows, and OUTP's were the outer ones, beside the tie ring.

**Fix.** The lower load row's order (7 8 7 8 9 10 7 8 7 8 9 10 7 8 7 8)
turns into itself with OUTP and OUTN exchanged when mirrored, so each
trunk sees the other's picture; the upper row is the lower one reversed
(each device's centroid over both rows stays at the centre) and mirrored in
y (VBP buses inside, PCM buses outside), and the tie ring closes as near
above it as below the lower row, with R_D above the ring. The extraction
then gave OUTP 93.16 fF and OUTN 92.66 fF (0.5 %), CSP 45.48 fF and CSN
45.53 fF (0.1 %).
