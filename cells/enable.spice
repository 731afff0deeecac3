* Power-down control: EN's inverted copy and the IF output holds
.subckt enable VDD VSS EN ENB IFP IFN

* EN inverter
* the kit's sg13g2_inv_1 as transistors; it drives ~60 fF of switch gates and
* wiring in well under 1 ns
XN0 ENB EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 ENB EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* Output holds
* 1u/0.13u: the outputs sit at VDD while off, against nanoamps of leakage.
* With EN high each adds about 1 fF of drain to its output.
XHP IFP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHN IFN EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends enable
