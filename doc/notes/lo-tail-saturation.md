# LO tail out of saturation at the hot corners

**Shown by:** the operating point of the first cut at ss_hot and at ff/85 C/1.08 V
(the conversion deck's .op, `--corner ff_cold --at vdd=1.08 --at temp=85` for
the latter): the tail's V_DS was 0.187 V and 0.196 V against the model's
V_DSsat of 0.230 V and 0.231 V; at ss_cold the PMOS that feeds the VLOCM replica
had 0.13 V of V_SD against a V_SDsat of 0.21 V and delivered 15.9 uA, not 20.

**Cause:** VLOCM = V_GS of the pair replica + 0.2 V over a resistor left the
tail too little at the hot corners, where V_DSsat is highest; raising it was
blocked at 1.08 V by the replica's own PMOS source, whose PB diode ran at a high
current density (V_SDsat ~ 0.2-0.26 V), and by the 20 um pair's high V_GS
(0.76 V at ss_cold).

**Fix:** pair 40 um (V_GS 70 mV lower), PB diode and its copies at IC ~ 1.3
(V_SDsat ~ 0.12 V), replica resistor raised to put the tail at 0.26-0.29 V.
.op: tail V_DS - V_DSsat = +103 mV at tt, +72 ss_hot, +116 ff_cold,
+116 ss_cold, +46 at ff/85 C/1.08 V.
