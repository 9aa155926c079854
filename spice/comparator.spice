.subckt scumble_comparator INP INN OUTP EN IB VDD VSS
* enable, pmos switch in series with the tail
xen_n EN_N EN VDD VSS sg13g2_inv_1
* 1u/0.5u drops about 2 mV at 200 nA
xtail_switch TAIL_S EN_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* tail, 200 nA, a copy of the ib diode
xtail TAIL IB TAIL_S VDD sg13_lv_pmos w=2u l=4u ng=1

* pmos pair, bulk on tail as in stage 1
* 8u/1u keeps 100 nA in weak inversion
* The trip point moves by about 4 mV sigma, mostly from the load and the second stage,
* which leaves at least 28 mV of the 40 mV half window over 30 samples (make mc).
* two fingers each, drawn A B B A in one well on tail
xpair_p D1 INP TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2
xpair_n D2 INN TAIL TAIL sg13_lv_pmos w=8u l=1u ng=2
* 1u/2u, weak inversion at 100 nA, d1 near 0.21 V leaves the pair its vsd at 0.16 V in
xload_d D1 D1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xload_o D2 D1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1

* second stage, nmos common source against a 200 nA pmos source
* 2u/1u, four times the load's W/L; trips with d2 about 25 mV under d1, 0.5 mV at the input
xsecond_n OUT_N D2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* 200 nA, a copy of the ib diode
xsecond_p OUT_N IB TAIL_S2 VDD sg13_lv_pmos w=2u l=4u ng=1
* as the tail switch
xsecond_switch TAIL_S2 EN_N VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* holds outp low while disabled; small, it only holds a node
xclamp OUT_N EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* output inverter to the rails, drives one kit buffer
xout_p OUTP OUT_N VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xout_n OUTP OUT_N VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends
