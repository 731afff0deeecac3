# Common-source-capacitance path counted twice

**Failure.** In the first cut, the quad's common-source-capacitance
flicker path, which nf_dsb_db adds to the quasi-static figure, came out
at share_ccs = 4.88. nf_dsb_db was 12.40 dB.

**Cause.** A switch's gate flicker v_n moves the common-source charge
C_CS·v_n at each LO crossing. The pair's drain currents then differ by a
mean I_a − I_b = 2·f_LO·C_CS·v_n. The bench multiplied this difference by
the differential output impedance. That impedance is defined for a current
into one output and out of the other, and that port current is half the
difference. So the path's amplitude was doubled. The direct path, read
from the frozen phases, was already in port current.

**Fix.** The port current is f_LO·C_CS·v_n (`frozen.common_source_flicker`).
A known-answer test gives 5e-18 V²/Hz for a case where the doubled
current would give 1.2e-17. At tt the ratio of the capacitive path to the
direct path is now 0.58 (0.47 mS against 0.81 mS per switch, in port
current). The plan's estimate (design review DR-8) was about 1 mS beside
1.9 mS, or 0.53. share_ccs is 1.99 and nf_dsb_db is 11.60 dB.
