isolation: LO-to-IF isolation of fagim, untrimmed, with the RF source quiet
* The test bed of testbed.inc with the RF source at zero; one mismatch
* sample a run. The transient starts from the converged operating point and
* runs 250 ns; fagim.isolation takes the 2.42 GHz tone of the differential
* output over the last 50 ns (121 LO periods), after the same settling and
* operating-point checks as the conversion bench.
.param rf_emf=0 rf2_emf=0
.include testbed.inc
.save v(vdd) v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.pcm)
.control
op
tran 10p 250n 0 10p
wrdata isolation.dat v(ifp) v(ifn) v(xdut.lop) v(xdut.lon) v(xdut.pcm)
.endc
.end
