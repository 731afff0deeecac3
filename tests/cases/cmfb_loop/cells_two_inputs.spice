* a cmfb whose pair has both gates on VOCM, for the tests of fagim.cmfb_loop
.subckt cmfb VDD VSS VOCM VOCMREF VBN PCM
XM1 NA VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=1
XM2 NB VOCM NT VSS sg13_lv_nmos w=24u l=1u ng=1
XM5 NT VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM3 NA NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM4 NB NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM6 PCM NA VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM7 NC NB VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM8 NC NC VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM9 PCM NC VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends cmfb
