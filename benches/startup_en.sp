startup_en: fagim held off by EN through a 1 us supply ramp, then woken twice, LO and RF quiet
* EN stays low through the ramp and 1 us after it, rises, falls for 200 ns
* and rises again. wake1_us and wake2_us run from EN crossing half the
* supply to the moment from which |V(VOCM) - V(VOCMREF)| stays within 10 mV,
* until EN falls (wake1_us) or to the end of the run (wake2_us). Where the
* output is still outside at that end, the figure is the whole time EN was
* high (2 us, 1.8 us), so that it fails rather than goes missing.
* off_current_ua is VDD's mean current over the 100 ns before EN first
* rises, 0.9 us after the ramp ends. IREF ramps from a supply of its own,
* so VDD carries the mixer alone.
* Run outside CI by `make crossings` (benches/crossings.toml).
.param tramp=1u ten1=2u toff=4u ten2=4.2u tedge=100p tstop=6u tol=10m
* Those that the control block reads.
.csparam tramp=1u tstop=6u tol=10m
.include ../cells/fagim.spice
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDR vddr 0 pwl(0 0 {tramp} {vdd})
IREF vddr iref pwl(0 0 {tramp} 20u)
VEN en 0 pwl(0 0 {ten1} 0 {ten1 + tedge} {vdd} {toff} {vdd} {toff + tedge} 0 {ten2} 0 {ten2 + tedge} {vdd})
xdut vdd 0 rfp rfn lop lon ifp ifn iref en fagim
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
.save v(vdd) v(en) v(xdut.vocm) v(xdut.vocmref) v(xdut.pcm) v(ifp) v(ifn) i(vdd)
.control
tran 1n $&tstop 0 2n
let err = abs(v(xdut.vocm) - v(xdut.vocmref))
let outside = err gt tol
let n = length(time)
let idx = vector(n)

* EN edges
* The first sample above half the supply in each rise, the first below it
* in the fall; an edge that is missing leaves its index at n.
let high = v(en) gt 0.5 * v(vdd)
let k_rise1 = vecmin(idx + n * (1 - high))
let k_fall = vecmin(idx + n * (high + (idx lt k_rise1)))
let k_rise2 = vecmin(idx + n * (1 - high + (idx lt k_fall)))
if k_rise2 ge n
  echo "error: EN does not rise, fall and rise again in the run"
else
  let half = 0.5 * v(vdd)
  let en_v = v(en)
  let k = k_rise1
  let t_en1 = time[k - 1] + (time[k] - time[k - 1]) * (half[k] - en_v[k - 1]) / (en_v[k] - en_v[k - 1])
  let k = k_fall
  let t_fall = time[k - 1] + (time[k] - time[k - 1]) * (en_v[k - 1] - half[k]) / (en_v[k - 1] - en_v[k])
  let k = k_rise2
  let t_en2 = time[k - 1] + (time[k] - time[k - 1]) * (half[k] - en_v[k - 1]) / (en_v[k] - en_v[k - 1])
  let t_en1_us = t_en1 * 1e6
  let t_fall_us = t_fall * 1e6
  let t_en2_us = t_en2 * 1e6
  echo "EN crosses half the supply at t_us $&t_en1_us, $&t_fall_us and $&t_en2_us"
end

* Off current
* Trapezoids over the steps that lie within the 100 ns ending 1 ns before
* EN crosses half the supply; that window must lie after the ramp.
let t_a = t_en1 - 101n
let t_b = t_en1 - 1n
if t_a lt tramp
  echo "error: EN rises less than 101 ns after the ramp ends"
else
  let step_a = time[0, n - 2]
  let step_b = time[1, n - 1]
  let idd_a = i(vdd)[0, n - 2]
  let idd_b = i(vdd)[1, n - 1]
  let weight = (step_a ge t_a) * (step_b le t_b) * (step_b - step_a)
  let off_ua = -1e6 * mean((idd_a + idd_b) * weight) / mean(weight) / 2
end

* First wake-up
* The last sample outside the band while EN is high; the one after it is
* inside for good. Still outside as EN falls: the whole time EN was high.
let first = (idx ge k_rise1) * (idx lt k_fall)
let k_out1 = vecmax(idx * outside * first)
let wake1 = 0
if vecmax(outside * first) gt 0
  let wake1 = time[k_out1 + 1] - t_en1
end
if outside[k_fall - 1] gt 0
  let wake1 = t_fall - t_en1
end

* Second wake-up
* As the first, to the end of the run.
let second = idx ge k_rise2
let k_out2 = vecmax(idx * outside * second)
let wake2 = 0
if vecmax(outside * second) gt 0
  if k_out2 lt n - 1
    let wake2 = time[k_out2 + 1] - t_en2
  end
end
if outside[n - 1] gt 0
  let wake2 = time[n - 1] - t_en2
end

* Figures
* Made from err and the EN crossings themselves, so that a run without
* them prints none.
let vocm_end = v(xdut.vocm)[n - 1]
let vref_end = v(xdut.vocmref)[n - 1]
let pcm_end = v(xdut.pcm)[n - 1]
let err_end_mv = 1000 * (vocm_end - vref_end)
echo "end of run: vocm_v $&vocm_end vocmref_v $&vref_end pcm_v $&pcm_end"
let off_current_ua = off_ua + 0 * err[n - 1]
let wake1_us = 1e6 * wake1 + 0 * t_en1 + 0 * err[n - 1]
let wake2_us = 1e6 * wake2 + 0 * t_en2 + 0 * err[n - 1]
echo "off_current_ua = $&off_current_ua"
echo "wake1_us = $&wake1_us"
echo "wake2_us = $&wake2_us"
echo "vocm_err_end_mv = $&err_end_mv"
.endc
.end
