startup: fagim's output common mode after a 1 us supply ramp, LO and RF quiet
* VDD and the 20 uA reference into IREF ramp together from 0 to full in
* 1 us; the LO and RF pins sit on their 50 Ohm source resistances with the
* sources at zero, the outputs on 1 pF each (the test bed of testbed.inc,
* with ramped supply and reference). settle_us is the time from the end of
* the ramp until |V(VOCM) - V(VOCMREF)| stays within 10 mV to the end of
* the run, taken against VOCMREF and not against VOCM's own final value, so
* that a loop that latches at a rail never counts as settled. A run that
* ends outside 10 mV gives the run's length after the ramp, 7 us, so the
* row (at most 5 us) misses without a failed measure. inband_us is the
* time from the start of the ramp at which the band is entered for good.
* The transient starts from the operating point with everything at zero.
.param tramp=1u tstop=8u tol=10m
* The same three for the control block.
.csparam tramp=1u tstop=8u tol=10m
.include ../cells/fagim.spice
VDD vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd iref pwl(0 0 {tramp} 20u)
xdut vdd 0 rfp rfn lop lon ifp ifn iref vdd fagim
CLP ifp 0 1p
CLN ifn 0 1p
VRP rfp_s 0 dc 0
VRN rfn_s 0 dc 0
RRP rfp_s rfp 50
RRN rfn_s rfn 50
VLP lop_s 0 dc 0
VLN lon_s 0 dc 0
RLP lop_s lop 50
RLN lon_s lon 50
.save v(vdd) v(xdut.vocm) v(xdut.vocmref) v(xdut.pcm) v(ifp) v(ifn)
.control
tran 1n $&tstop 0 2n
let err = abs(v(xdut.vocm) - v(xdut.vocmref))
let outside = err gt tol
* Index of the last sample outside the band; the sample after it is the
* first one inside for good. A run that ends outside never settled.
let n = length(time)
let idx = vector(n)
let k_out = vecmax(idx * outside)
let t_in = 0
if vecmax(outside) gt 0
  if k_out lt n - 1
    let t_in = time[k_out + 1]
  end
end
let settle = (t_in - tramp) * 1e6
if settle lt 0
  let settle = 0
end
if outside[n - 1] gt 0
  let settle = (time[n - 1] - tramp) * 1e6
end
let t_in_us = t_in * 1e6
echo "inside 10 mV for good from t_us $&t_in_us (ramp ends at 1 us)"
let vocm_end = v(xdut.vocm)[n - 1]
let vref_end = v(xdut.vocmref)[n - 1]
let pcm_end = v(xdut.pcm)[n - 1]
let err_end_mv = 1000 * (vocm_end - vref_end)
echo "end of run: vocm_v $&vocm_end vocmref_v $&vref_end pcm_v $&pcm_end"
* The figures are made from err itself, so that a run without it prints
* none (a failed let keeps no old value here: these vectors are new).
let settle_us = settle + 0 * err[n - 1]
let inband_us = t_in_us + 0 * err[n - 1]
echo "settle_us = $&settle_us"
echo "vocm_err_end_mv = $&err_end_mv"
echo "inband_us = $&inband_us"
.endc
.end
