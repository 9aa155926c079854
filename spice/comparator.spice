.subckt scumble_comparator INP INN OUTP EN IB VDD VSS
* enable, pmos switch in series with the tail
xen_n EN_N EN VDD VSS sg13g2_inv_1
xtail_switch TAIL_S EN_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* tail, 200 nA from the ib diode
xtail TAIL IB TAIL_S VDD sg13_lv_pmos w=2u l=4u ng=1

* pmos pair, bulk on tail as in stage 1
* 8u/1u keeps 100 nA in weak inversion; AVT gives about 1 mV sigma, well inside the 40 mV window
xpair_p D1 INP TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1
xpair_n D2 INN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=1
xload_d D1 D1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xload_o D2 D1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* second stage, nmos common source against a 200 nA pmos source
xsecond_n OUT_N D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xsecond_p OUT_N IB TAIL_S2 VDD sg13_lv_pmos w=2u l=4u ng=1
xsecond_switch TAIL_S2 EN_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* holds outp low while disabled
xclamp OUT_N EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* output inverter to the rails
xout_p OUTP OUT_N VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xout_n OUTP OUT_N VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
