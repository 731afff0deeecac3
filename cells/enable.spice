* enable: EN's inverted copy and the IF output holds while off
.subckt enable VDD VSS EN ENB IFP IFN

* EN inverter
* The kit's sg13g2_inv_1 as transistors (0.74u and 1.12u at 0.13u); it drives
* about 60 um of switch gates, some 60 fF, in well under 1 ns.
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* Output holds
* 1u x 0.13u: with EN low the outputs sit at VDD, pulled through about 2 kOhm
* against picoamps of leakage; with EN high each adds about 1 fF of drain to
* its output.
XHP IFP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHN IFN EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends enable
