.subckt scumble_gain_p N2 N1D N3 VDD VSS
* pmos common source, mirror of the stage-2 diode
xdriver N3 N2 VDD VDD sg13_lv_pmos w=3u l=2u ng=1
* nmos load gated by n1d, which is the feedforward gmf3
* 1.5 units of the n1 family; its gm/gds near 39 (gm/ID table, tt) sets the gain at n3
xfeedforward N3 N1D VSS VSS sg13_lv_nmos w=3u l=4u ng=3
.ends
