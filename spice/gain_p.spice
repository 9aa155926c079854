.subckt scumble_gain_p N2 N1D VBN N3 VDD VSS
* pmos common source, mirror of the stage-2 diode
xdriver N3 N2 VDD VDD sg13_lv_pmos w=3u l=2u ng=1
* nmos load, 1.5 units of the n1 family; its gm/gds near 39 (gm/ID table, tt) sets the gain at n3
* Only one of its three fingers is gated by n1d as the feedforward gmf3. With all
* three on n1d the feedforward zero sat near 63 kHz, under the loop's crossing,
* and left a closed-loop doublet that carried a quarter of every step.
xfeedforward N3 N1D VSS VSS sg13_lv_nmos w=1u l=4u ng=1
xload N3 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=2
.ends
