.subckt scumble_bias TEST IBCORE IBTEST READY VDD VSS
* beta multiplier, K = 4
* weak inversion, so I = n UT ln(4) / R, near 190 nA at tt
xunit NG NG VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_a PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_b PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_c PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_d PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
* 171 squares of rhigh, 277 kOhm at tt with its heads
xdegen RS VSS VSS rhigh w=0.5u l=85.5u b=0
xmirror_n NG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xmirror_p PG PG VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* start-up
* the pull-up is a long, narrow pmos that sources a few nA, so su sits high only while the loop carries no current
xsu_up SU VSS VDD VDD sg13_lv_pmos w=0.15u l=200u ng=1
xsu_down SU NG VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xkick PG SU NG VSS sg13_lv_nmos w=0.5u l=1u ng=1

* ready, inverse of su
xready_p READY SU VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
xready_n READY SU VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* core bias, one unit, always on
xout_core IBCORE NG VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* test bias, one unit, gated by test
xout_test IBTEST NG TS VSS sg13_lv_nmos w=2u l=4u ng=2
xtest_switch TS TEST VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* wire loads
cw_ng NG VSS 10f
cw_pg PG VSS 10f
cw_su SU VSS 5f
.ends
