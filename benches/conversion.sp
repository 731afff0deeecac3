conversion: fagim downconverts 2.44 GHz to a 20 MHz IF with the LO at 2.42 GHz
* The whole mixer as transistors in the test bed of testbed.inc, with the
* RF source at -40 dBm available from 2 x 50 Ohm.
* The transient starts from the converged operating point (LO and RF at
* zero) and runs 250 ns: the common-mode loop settles with the LO running
* within the first 150 ns; the figures come from the last 50 ns (1 IF period,
* 121 LO and 122 RF periods), and fagim.conversion fails the run if the
* cycle-averaged output common mode or PCM still drift there, or if the
* operating point came from ngspice's transient fallback.
.param rf_emf=8.944m rf2_emf=0
.include testbed.inc
.save v(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lop) v(xdut.lon) v(xdut.vocm)
+ v(xdut.vocmref) v(xdut.pcm) v(xdut.xcore.csp) v(xdut.xcore.csn) i(vdd)
+ @n.xdut.xcore.xload.xm7.nsg13_lv_pmos[ids] @n.xdut.xcore.xload.xm9.nsg13_lv_pmos[ids]
+ @n.xdut.xcore.xload.xm8.nsg13_lv_pmos[ids] @n.xdut.xcore.xload.xm10.nsg13_lv_pmos[ids]
.control
op
* Saturation voltage of the load PMOS at the operating point, for the margin.
let vsdsat_fixed = @n.xdut.xcore.xload.xm7.nsg13_lv_pmos[vdss]
let vsdsat_steered = @n.xdut.xcore.xload.xm9.nsg13_lv_pmos[vdss]
echo "op: vsdsat_fixed_v $&vsdsat_fixed vsdsat_steered_v $&vsdsat_steered"
* Quad device current at the balanced LO (the operating point has the LO at
* zero), for its inversion coefficient.
let iquad = @n.xdut.xcore.xquad.xm3.nsg13_lv_nmos[ids]
echo "op: iquad_a $&iquad"
let im1 = @n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]
echo "op: im1_a $&im1"
tran 10p 250n 0 10p
let ifix = @n.xdut.xcore.xload.xm7.nsg13_lv_pmos[ids] + @n.xdut.xcore.xload.xm8.nsg13_lv_pmos[ids]
let isteer = @n.xdut.xcore.xload.xm9.nsg13_lv_pmos[ids] + @n.xdut.xcore.xload.xm10.nsg13_lv_pmos[ids]
wrdata conversion.dat v(vdd) i(vdd) v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lop) v(xdut.lon) v(xdut.vocm) v(xdut.vocmref) v(xdut.pcm) v(xdut.xcore.csp) v(xdut.xcore.csn) ifix isteer
.endc
.end
