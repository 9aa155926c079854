.subckt scumble_output N3 N1 OUT VDD VSS
* pmos near the weak to moderate edge, gm/ID 18.3 at 0.53 uA/um (gm/ID table, tt)
* 10u/0.5u gives gm4 near 97 uS at 5.3 uA with about 27 fF on n3
xpull_up OUT N3 VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
* nmos gated by n1 is the feedforward gmf4, 25 units of the n1 family
* its 0.82 pF of gate is most of the n1 capacitance
xpull_down OUT N1 VSS VSS sg13_lv_nmos w=50u l=4u ng=50
.ends
