.subckt scumble_output N3 N1 OUT VDD VSS
* pmos near the weak to moderate edge, gm/ID near 18.5 at 0.49 uA/um (tt)
* 10u/0.5u gives gm4 near 92 uS at 4.9 uA with about 27 fF on n3
xpull_up OUT N3 VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2
* nmos gated by n1 is the feedforward gmf4, 22 units of the n1 family
* 22 units rather than 25 keep the idle power under 8 uW over mismatch samples
* its 0.73 pF of gate is most of the n1 capacitance
xpull_down OUT N1 VSS VSS sg13_lv_nmos w=44u l=4u ng=44
.ends
