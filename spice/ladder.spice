.subckt scumble_ladder TEST T1 T2 T3 T4 T5 T6 VDD VSS
* header, on only while test is high
xtest_n TEST_N TEST VDD VSS sg13g2_inv_1
* 4u/0.5u drops about 10 mV at 2 uA
xheader TOP TEST_N VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1

* rppd string, 450 kOhm in all
* taps at 0.1778, 0.2222, 0.2667, 0.3444, 0.3889 and 0.4333 of VDD; lengths include the
* header drop and the contact ends, trimmed in simulation
xr_top TOP T6 VSS rppd w=0.5u l=440u b=0
xr_65 T6 T5 VSS rppd w=0.5u l=34.5u b=0
xr_54 T5 T4 VSS rppd w=0.5u l=34.5u b=0
xr_43 T4 T3 VSS rppd w=0.5u l=60.5u b=0
xr_32 T3 T2 VSS rppd w=0.5u l=34.5u b=0
xr_21 T2 T1 VSS rppd w=0.5u l=34.5u b=0
xr_bottom T1 VSS VSS rppd w=0.5u l=138u b=0
.ends
