# Extracted core: the output dummies carry the whole output's diffusion again

**Seen.** In `signoff extract signoff/core.toml mixer_core`, one quad end
dummy on each output (drain, gate and source all OUTP, or all OUTN) has
as=39.6p ps=469u, while every other finger has as/ad of 1.425p (half a
shared column) and the other dummy on the same output has as=0. The NMOS
terminal areas on OUTP add up to 72.1 µm² against 32.5 µm² of real shares:
the 39.6 µm² is the output's whole n-diffusion (Magic's node total), counted
a second time. The VSS dummy of the gm row (as=90.6p) and a VDD dummy of the
loads (as=184p) show the same; they sit on supplies.

**Cause.** Magic merges a device's two diffusion terminals when they are on
one net; the terminal left with no length of its own is written with the
node's total area and perimeter, once for each net. The dummies are tied
wholly to the output that they abut (DR-14), so their source and drain are
one net.

**Size.** In ngspice at tt, the phantom junction is 45.6 fF at 0.65 V
against 6.0 fF for the same dummy with its real areas: about 40 fF more on
each of OUTP and OUTN in the extracted netlist, equal on the two sides
(about 3 % of an output's 1.2 pF). It is an artefact of the extraction, not
of the drawing.

**Left as it is.** The alternative, end dummies on islands of their own tied
to VSS, keeps the poly pitch but not the diffusion at the row ends, and
departs from DR-14's fix; it is a decision for the review. Benches on the
extracted core see the 40 fF per side; the differential balance is not
touched.
