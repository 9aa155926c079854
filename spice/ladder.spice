.subckt scumble_ladder TEST T1 T2 T3 T4 T5 T6 VDD VSS
* header, on only while test is high
xtest_n TEST_N TEST VDD VSS sg13g2_inv_1
* 4u/0.5u in triode, 2.6 kOhm, drops 5 mV at 2 uA
xheader TOP TEST_N VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1

* rppd string, 450 kOhm in all, 2 uA in test
* Taps sit at 16, 20, 24, 31, 35 and 39 ninetieths of VDD, 5 kOhm a ninetieth.
* Lengths come from a tt fit of 508 Ohm/um plus 136 Ohm of heads a segment.
* 51 ninetieths less the header
xr_top TOP T6 VSS rppd w=0.5u l=496.8u b=0
* 4 ninetieths each
xr_65 T6 T5 VSS rppd w=0.5u l=39.12u b=0
xr_54 T5 T4 VSS rppd w=0.5u l=39.12u b=0
* 7 ninetieths
xr_43 T4 T3 VSS rppd w=0.5u l=68.67u b=0
* 4 ninetieths each
xr_32 T3 T2 VSS rppd w=0.5u l=39.12u b=0
xr_21 T2 T1 VSS rppd w=0.5u l=39.12u b=0
* 16 ninetieths
xr_bottom T1 VSS VSS rppd w=0.5u l=157.3u b=0

* wire loads, taps run to the switches
cw_top TOP VSS 5f
cw_t1 T1 VSS 5f
cw_t2 T2 VSS 5f
cw_t3 T3 VSS 5f
cw_t4 T4 VSS 5f
cw_t5 T5 VSS 5f
cw_t6 T6 VSS 5f
.ends
