.subckt scumble_testpath VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IB VDD VSS
* control lines
xtest_n TEST_N TEST VDD VSS sg13g2_inv_1
xtest_p TEST_P TEST_N VDD VSS sg13g2_inv_1
xlevel_n LEVEL_N LEVEL VDD VSS sg13g2_inv_1
xlevel_p LEVEL_P LEVEL_N VDD VSS sg13g2_inv_1
xwindow_n WINDOW_N WINDOW VDD VSS sg13g2_inv_1
xwindow_p WINDOW_P WINDOW_N VDD VSS sg13g2_inv_1

* nmos switches pass up to 0.433 VDD with the gate at VDD
* 4u/0.5u is 3.4 kOhm at 0.35 V at the slow corner; l of 0.5 um keeps VT low
* s_in, vin to inp outside test
xs_in VIN TEST_N INP VSS sg13_lv_nmos w=4u l=0.5u ng=1
* s_fb, out to inn in test
xs_fb OUT TEST_P INN VSS sg13_lv_nmos w=4u l=0.5u ng=1

* level select, gated by test so that the ladder never loads inp in normal use
* two 4u/0.5u in series, 3.4 kOhm at tt into the core's gate
xlevel_t2 INP LEVEL_N LT2 VSS sg13_lv_nmos w=4u l=0.5u ng=1
xlevel_t2g LT2 TEST_P T2 VSS sg13_lv_nmos w=4u l=0.5u ng=1
xlevel_t5 INP LEVEL_P LT5 VSS sg13_lv_nmos w=4u l=0.5u ng=1
xlevel_t5g LT5 TEST_P T5 VSS sg13_lv_nmos w=4u l=0.5u ng=1

* window references, 1u/0.5u, 18 kOhm at the slow corner into comparator gates only
xwindow_low_a LOW WINDOW_N T1 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xwindow_low_b LOW WINDOW_P T4 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xwindow_high_a HIGH WINDOW_N T3 VSS sg13_lv_nmos w=1u l=0.5u ng=1
xwindow_high_b HIGH WINDOW_P T6 VSS sg13_lv_nmos w=1u l=0.5u ng=1

xladder TEST_P T1 T2 T3 T4 T5 T6 VDD VSS scumble_ladder

* comparator bias, ib sinks 200 nA from this diode, sized as the tails
xbias_diode IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xabove OUT LOW ABOVE TEST_P IB VDD VSS scumble_comparator
xbelow HIGH OUT BELOW TEST_P IB VDD VSS scumble_comparator
.ends
