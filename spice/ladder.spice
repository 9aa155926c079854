.subckt scumble_ladder TEST T1 T2 T3 T4 T5 T6 VDD VSS
* header, on only while test is high
xtest_n TEST_N TEST VDD VSS sg13g2_inv_1
* 4u/0.5u in triode, 2.6 kOhm, drops 5 mV at 2 uA
xheader TOP TEST_N VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1

* rppd string of 89 identical units, 445 kOhm, 2 uA in test
* Taps sit at 16, 20, 24, 31, 35 and 39 ninetieths of VDD, a 5 kOhm unit a ninetieth.
* A unit is 9.575 um from a tt fit of 508 Ohm/um plus 136 Ohm of heads a segment.
* The top section is 50 units: the header makes up about half of the 51st, so the
* taps sit 0.5% over their ninetieths, where 51 units would put them 0.6% under.
* Each unit is its own device, so the drawn array of equal strips matches it.
* 16 units, vss to t1
xr_1 U1 VSS VSS rppd w=0.5u l=9.575u b=0
xr_2 U2 U1 VSS rppd w=0.5u l=9.575u b=0
xr_3 U3 U2 VSS rppd w=0.5u l=9.575u b=0
xr_4 U4 U3 VSS rppd w=0.5u l=9.575u b=0
xr_5 U5 U4 VSS rppd w=0.5u l=9.575u b=0
xr_6 U6 U5 VSS rppd w=0.5u l=9.575u b=0
xr_7 U7 U6 VSS rppd w=0.5u l=9.575u b=0
xr_8 U8 U7 VSS rppd w=0.5u l=9.575u b=0
xr_9 U9 U8 VSS rppd w=0.5u l=9.575u b=0
xr_10 U10 U9 VSS rppd w=0.5u l=9.575u b=0
xr_11 U11 U10 VSS rppd w=0.5u l=9.575u b=0
xr_12 U12 U11 VSS rppd w=0.5u l=9.575u b=0
xr_13 U13 U12 VSS rppd w=0.5u l=9.575u b=0
xr_14 U14 U13 VSS rppd w=0.5u l=9.575u b=0
xr_15 U15 U14 VSS rppd w=0.5u l=9.575u b=0
xr_16 T1 U15 VSS rppd w=0.5u l=9.575u b=0
* 4 units, t1 to t2
xr_17 U17 T1 VSS rppd w=0.5u l=9.575u b=0
xr_18 U18 U17 VSS rppd w=0.5u l=9.575u b=0
xr_19 U19 U18 VSS rppd w=0.5u l=9.575u b=0
xr_20 T2 U19 VSS rppd w=0.5u l=9.575u b=0
* 4 units, t2 to t3
xr_21 U21 T2 VSS rppd w=0.5u l=9.575u b=0
xr_22 U22 U21 VSS rppd w=0.5u l=9.575u b=0
xr_23 U23 U22 VSS rppd w=0.5u l=9.575u b=0
xr_24 T3 U23 VSS rppd w=0.5u l=9.575u b=0
* 7 units, t3 to t4
xr_25 U25 T3 VSS rppd w=0.5u l=9.575u b=0
xr_26 U26 U25 VSS rppd w=0.5u l=9.575u b=0
xr_27 U27 U26 VSS rppd w=0.5u l=9.575u b=0
xr_28 U28 U27 VSS rppd w=0.5u l=9.575u b=0
xr_29 U29 U28 VSS rppd w=0.5u l=9.575u b=0
xr_30 U30 U29 VSS rppd w=0.5u l=9.575u b=0
xr_31 T4 U30 VSS rppd w=0.5u l=9.575u b=0
* 4 units, t4 to t5
xr_32 U32 T4 VSS rppd w=0.5u l=9.575u b=0
xr_33 U33 U32 VSS rppd w=0.5u l=9.575u b=0
xr_34 U34 U33 VSS rppd w=0.5u l=9.575u b=0
xr_35 T5 U34 VSS rppd w=0.5u l=9.575u b=0
* 4 units, t5 to t6
xr_36 U36 T5 VSS rppd w=0.5u l=9.575u b=0
xr_37 U37 U36 VSS rppd w=0.5u l=9.575u b=0
xr_38 U38 U37 VSS rppd w=0.5u l=9.575u b=0
xr_39 T6 U38 VSS rppd w=0.5u l=9.575u b=0
* 50 units, t6 to the header
xr_40 U40 T6 VSS rppd w=0.5u l=9.575u b=0
xr_41 U41 U40 VSS rppd w=0.5u l=9.575u b=0
xr_42 U42 U41 VSS rppd w=0.5u l=9.575u b=0
xr_43 U43 U42 VSS rppd w=0.5u l=9.575u b=0
xr_44 U44 U43 VSS rppd w=0.5u l=9.575u b=0
xr_45 U45 U44 VSS rppd w=0.5u l=9.575u b=0
xr_46 U46 U45 VSS rppd w=0.5u l=9.575u b=0
xr_47 U47 U46 VSS rppd w=0.5u l=9.575u b=0
xr_48 U48 U47 VSS rppd w=0.5u l=9.575u b=0
xr_49 U49 U48 VSS rppd w=0.5u l=9.575u b=0
xr_50 U50 U49 VSS rppd w=0.5u l=9.575u b=0
xr_51 U51 U50 VSS rppd w=0.5u l=9.575u b=0
xr_52 U52 U51 VSS rppd w=0.5u l=9.575u b=0
xr_53 U53 U52 VSS rppd w=0.5u l=9.575u b=0
xr_54 U54 U53 VSS rppd w=0.5u l=9.575u b=0
xr_55 U55 U54 VSS rppd w=0.5u l=9.575u b=0
xr_56 U56 U55 VSS rppd w=0.5u l=9.575u b=0
xr_57 U57 U56 VSS rppd w=0.5u l=9.575u b=0
xr_58 U58 U57 VSS rppd w=0.5u l=9.575u b=0
xr_59 U59 U58 VSS rppd w=0.5u l=9.575u b=0
xr_60 U60 U59 VSS rppd w=0.5u l=9.575u b=0
xr_61 U61 U60 VSS rppd w=0.5u l=9.575u b=0
xr_62 U62 U61 VSS rppd w=0.5u l=9.575u b=0
xr_63 U63 U62 VSS rppd w=0.5u l=9.575u b=0
xr_64 U64 U63 VSS rppd w=0.5u l=9.575u b=0
xr_65 U65 U64 VSS rppd w=0.5u l=9.575u b=0
xr_66 U66 U65 VSS rppd w=0.5u l=9.575u b=0
xr_67 U67 U66 VSS rppd w=0.5u l=9.575u b=0
xr_68 U68 U67 VSS rppd w=0.5u l=9.575u b=0
xr_69 U69 U68 VSS rppd w=0.5u l=9.575u b=0
xr_70 U70 U69 VSS rppd w=0.5u l=9.575u b=0
xr_71 U71 U70 VSS rppd w=0.5u l=9.575u b=0
xr_72 U72 U71 VSS rppd w=0.5u l=9.575u b=0
xr_73 U73 U72 VSS rppd w=0.5u l=9.575u b=0
xr_74 U74 U73 VSS rppd w=0.5u l=9.575u b=0
xr_75 U75 U74 VSS rppd w=0.5u l=9.575u b=0
xr_76 U76 U75 VSS rppd w=0.5u l=9.575u b=0
xr_77 U77 U76 VSS rppd w=0.5u l=9.575u b=0
xr_78 U78 U77 VSS rppd w=0.5u l=9.575u b=0
xr_79 U79 U78 VSS rppd w=0.5u l=9.575u b=0
xr_80 U80 U79 VSS rppd w=0.5u l=9.575u b=0
xr_81 U81 U80 VSS rppd w=0.5u l=9.575u b=0
xr_82 U82 U81 VSS rppd w=0.5u l=9.575u b=0
xr_83 U83 U82 VSS rppd w=0.5u l=9.575u b=0
xr_84 U84 U83 VSS rppd w=0.5u l=9.575u b=0
xr_85 U85 U84 VSS rppd w=0.5u l=9.575u b=0
xr_86 U86 U85 VSS rppd w=0.5u l=9.575u b=0
xr_87 U87 U86 VSS rppd w=0.5u l=9.575u b=0
xr_88 U88 U87 VSS rppd w=0.5u l=9.575u b=0
xr_89 TOP U88 VSS rppd w=0.5u l=9.575u b=0
.ends
