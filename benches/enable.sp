enable: EN to ENB of the drawn enable cell into the power-down switches' gates
* enable (its extraction, under signoff/enable.toml) with ENB on 40 fF, the
* top's estimate of the switches' gates and wiring, and IFP, IFN on 1 pF
* each. EN comes from an ideal source with 100 ps edges, as the power_down
* bench drives its pin. Delays run from EN to ENB at half the supply, edges
* from 10 to 90 %.
VDD vdd 0 {vdd}
VEN en 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
xdut vdd 0 en enb ifp ifn enable
CENB enb 0 40f
CIFP ifp 0 1p
CIFN ifn 0 1p
.save v(vdd) v(en) v(enb)
.control
tran 1p 12n
let half = v(vdd)[0] / 2
let lo = v(vdd)[0] / 10
let hi = 9 * v(vdd)[0] / 10
meas tran t_fall trig v(en) val=$&half rise=1 targ v(enb) val=$&half fall=1
meas tran t_rise trig v(en) val=$&half fall=1 targ v(enb) val=$&half rise=1
meas tran e_fall trig v(enb) val=$&hi fall=1 targ v(enb) val=$&lo fall=1
meas tran e_rise trig v(enb) val=$&lo rise=1 targ v(enb) val=$&hi rise=1
let enb_fall_ns = t_fall * 1e9
let enb_rise_ns = t_rise * 1e9
let enb_delay_ns = ((t_fall gt t_rise) * t_fall + (t_fall le t_rise) * t_rise) * 1e9
let enb_edge_ns = ((e_fall gt e_rise) * e_fall + (e_fall le e_rise) * e_rise) * 1e9
echo "enb_fall_ns = $&enb_fall_ns"
echo "enb_rise_ns = $&enb_rise_ns"
echo "enb_delay_ns = $&enb_delay_ns"
echo "enb_edge_ns = $&enb_edge_ns"
.endc
.end
