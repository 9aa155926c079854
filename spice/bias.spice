.subckt scumble_bias TEST IBCORE IBTEST READY VDD VSS
* beta multiplier, K = 4
* weak inversion, so I = n UT ln(4) / R, near 190 nA at tt
xunit NG NG VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_a PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_b PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_c PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
xwide_d PG NG RS VSS sg13_lv_nmos w=2u l=4u ng=2
* 12 series segments of rhigh, drawn as one array of straight strips;
* 7.035 um each keeps 277 kOhm at tt with the segments' heads, as one 85.5 um strip had
xdegen_1 RS R1 VSS rhigh w=0.5u l=7.035u b=0
xdegen_2 R1 R2 VSS rhigh w=0.5u l=7.035u b=0
xdegen_3 R2 R3 VSS rhigh w=0.5u l=7.035u b=0
xdegen_4 R3 R4 VSS rhigh w=0.5u l=7.035u b=0
xdegen_5 R4 R5 VSS rhigh w=0.5u l=7.035u b=0
xdegen_6 R5 R6 VSS rhigh w=0.5u l=7.035u b=0
xdegen_7 R6 R7 VSS rhigh w=0.5u l=7.035u b=0
xdegen_8 R7 R8 VSS rhigh w=0.5u l=7.035u b=0
xdegen_9 R8 R9 VSS rhigh w=0.5u l=7.035u b=0
xdegen_10 R9 R10 VSS rhigh w=0.5u l=7.035u b=0
xdegen_11 R10 R11 VSS rhigh w=0.5u l=7.035u b=0
xdegen_12 R11 VSS VSS rhigh w=0.5u l=7.035u b=0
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
.ends
