.subckt scumble_gain_n N1 N2 VDD VSS
* driver, 1.5 units of the n1 family, near 370 nA
xdriver N2 N1 VSS VSS sg13_lv_nmos w=3u l=4u ng=3
* diode load for low impedance at n2, gm/ID 19.4 at 122 nA/um (gm/ID table, tt)
* gm near 7 uS against about 85 fF puts the n2 pole near 13 MHz
xload N2 N2 VDD VDD sg13_lv_pmos w=3u l=2u ng=1
.ends
