twotone: IIP3 of fagim as transistors, tones at 2.44 and 2.445 GHz
* The test bed of testbed.inc with two equal RF tones, at -40 dBm and then
* at -37 dBm available each. The IF tones are at 20 and 25 MHz, the
* third-order products at 15 and 30 MHz; fagim.twotone takes them over the
* last 200 ns (whole periods of all four and of their 5 MHz beat), after
* the operating-point check of the conversion bench and a settling check
* over whole beats (the common mode's averages over the last two 200 ns),
* gives IIP3 at each level and the slope of IM3 against input power between
* them. Too long for CI: run at the four corners by `make twotone`, and at
* the crossings and IREF +-20 % by `make crossings`, and recorded.
.param rf_emf=8.944m rf2_emf=8.944m
.include testbed.inc
* KLU: the same figures, a quarter faster on the extracted blocks
.option klu
.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.pcm)
.control
op
tran 10p 600n 0 10p
wrdata twotone_40.dat v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.pcm)
alterparam rf_emf=12.634m
alterparam rf2_emf=12.634m
reset
op
tran 10p 600n 0 10p
wrdata twotone_37.dat v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.pcm)
.endc
.end
