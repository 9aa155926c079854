.subckt scumble_input INP INN N1 N1D VBP VDD VSS
* pmos pair, bulk on tail
* 20u/2u keeps 200 nA deep in weak inversion (gm/ID near 29) and gives 40 um2 for flicker and AVT
xpair_p N1 INP TAIL TAIL sg13_lv_pmos w=20u l=2u ng=2
xpair_n N1D INN TAIL TAIL sg13_lv_pmos w=20u l=2u ng=2

* tail, twice the master diode
xtail_a TAIL VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xtail_b TAIL VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* nmos mirror, unit of the n1 family
* 2u/4u in 1 um fingers sets 200 nA at VGS near 0.23 V; every device gated by n1 or n1d
* is a multiple of it in the same 1 um fingers, because narrow-width effects move VT
xmirror_d N1D N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_o N1 N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* wire loads
cw_tail TAIL VSS 5f
cw_n1d N1D VSS 5f
.ends
