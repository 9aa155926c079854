.subckt scumble_core INP INN OUT IB VDD VSS
xmaster IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
mtail TAIL IB VDD VDD sg13_lv_pmos w=2u l=4u
.ends
