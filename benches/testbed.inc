* The whole-mixer test bed of the transient benches: fagim as transistors
* with its sources and loads. The including deck sets rf_emf and rf2_emf,
* the differential peak EMFs of the RF tones at 2.44 GHz and 2.445 GHz in
* series (-40 dBm available from 100 Ohm is 8.944 mV). LO: 300 mV
* differential peak EMF at 2.42 GHz from 2 x 50 Ohm, the deck parameter
* lo_emf (`--at lo_emf=0.2` for 200 mV).
* 1 pF from each output to ground. IREF: 20 uA from VDD, the deck
* parameter iref (`signoff sim ... --at iref=16u,24u` for +-20 %).
.include ../cells/fagim.spice
VDD vdd 0 {vdd}
.param iref=20u lo_emf=0.3
IREF vdd iref {iref}
VEN en 0 {vdd}
xdut vdd 0 rfp rfn lop lon ifp ifn iref en fagim
CLP ifp 0 1p
CLN ifn 0 1p
VRP rfp_s rfp_t dc 0 sin(0 {rf_emf/2} 2.44g)
VRN rfn_s rfn_t dc 0 sin(0 {-rf_emf/2} 2.44g)
VRP2 rfp_t 0 dc 0 sin(0 {rf2_emf/2} 2.445g)
VRN2 rfn_t 0 dc 0 sin(0 {-rf2_emf/2} 2.445g)
RRP rfp_s rfp 50
RRN rfn_s rfn 50
VLP lop_s 0 dc 0 sin(0 {lo_emf/2} 2.42g)
VLN lon_s 0 dc 0 sin(0 {-lo_emf/2} 2.42g)
RLP lop_s lop 50
RLN lon_s lon 50
