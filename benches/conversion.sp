conversion: fagim, RF 2.44 GHz at -40 dBm available, LO 2.42 GHz
.include ../cells/fagim.spice
VDD vdd 0 {vdd}
IREF vdd iref 20u
xdut vdd 0 rfp rfn lop lon ifp ifn iref fagim
CLP ifp 0 1p
CLN ifn 0 1p
VRP rfp_s 0 dc 0 sin(0 4.472m 2.44g)
VRN rfn_s 0 dc 0 sin(0 -4.472m 2.44g)
RRP rfp_s rfp 50
RRN rfn_s rfn 50
VLP lop_s 0 dc 0 sin(0 0.15 2.42g)
VLN lon_s 0 dc 0 sin(0 -0.15 2.42g)
RLP lop_s lop 50
RLN lon_s lon 50
.control
op
print v(ifp) v(ifn) v(xdut.pcm) v(xdut.vocm) v(xdut.vocmref) v(xdut.lop) v(xdut.gp) v(xdut.xcore.csp) i(vdd)
.endc
.end
