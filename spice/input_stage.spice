.subckt scumble_input INP INN N1 N1D VBP VDD VSS
* pmos pair, bulk on tail
* 40u/4u at 5.3 nA/um is deep in weak inversion (gm/ID 29.7, gm/ID table, tt)
* and gives 160 um2 for flicker and AVT
xpair_p N1 INP TAIL TAIL sg13_lv_pmos w=40u l=4u ng=4
xpair_n N1D INN TAIL TAIL sg13_lv_pmos w=40u l=4u ng=4

* tail, twice the master diode
xtail_a TAIL VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xtail_b TAIL VBP VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* nmos mirror, unit of the n1 family
* 2u/4u in 1 um fingers carries 200 nA at VGS 0.23 V and gm/ID 22.5 (gm/ID table, tt); every device gated by n1 or n1d
* is a multiple of it in the same 1 um fingers, because narrow-width effects move VT.
* Each side is two series pairs of units, which keeps the unit's W/L and VGS with four
* times its gate area, because the mirror's flicker noise equals the pair's at one unit.
xmirror_d1 N1D N1D MD1 VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_d2 MD1 N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_d3 N1D N1D MD2 VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_d4 MD2 N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_o1 N1 N1D MO1 VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_o2 MO1 N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_o3 N1 N1D MO2 VSS sg13_lv_nmos w=2u l=4u ng=2
xmirror_o4 MO2 N1D VSS VSS sg13_lv_nmos w=2u l=4u ng=2
.ends
