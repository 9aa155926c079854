.subckt scumble_trim N1 N1D IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* offset trim, sign and magnitude, a current sunk from n1 (code above zero) or n1d (below)
* The step moves with n UT, so it is set near 0.24 mV at tt to keep the span above
* 3.1 mV at the slow corner's 0 C.

* reference, a sixteenth of the master current
* eight 1u/4u in series make 1u/32u against the master's 2u/4u
xref_1 REF IB RP1 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_2 RP1 IB RP2 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_3 RP2 IB RP3 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_4 RP3 IB RP4 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_5 RP4 IB RP5 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_6 RP5 IB RP6 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_7 RP6 IB RP7 VDD sg13_lv_pmos w=1u l=4u ng=1
xref_8 RP7 IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* reference diode, ten units, so one unit is the LSB
* Narrow, long units keep the diode near 0.13 V at tt and 0.10 V at 70 C, near 4 UT. The diode's
* VDS is its VGS, so with units of the n1 family (near 0.07 V) the step rose by half at 70 C.
* These rise 19% from 27 to 70 C, of which 17% is the pair's own 1/(gm/ID).
xdiode_1 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_2 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_3 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_4 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_5 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_6 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_7 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_8 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_9 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdiode_10 REF REF VSS VSS sg13_lv_nmos w=0.3u l=16u ng=1

* Each side is a binary sink of 1, 2, 4 and 8 units whose switches sit at the sources,
* in series with the side's sign switch. No switch has a terminal on n1 or n1d, so no
* switch gate leaks into them, and an off switch leaves its sink's source floating.
* positive side, drains on n1
xup0_1 N1 REF UB0 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup1_1 N1 REF UB1 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup1_2 N1 REF UB1 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup2_1 N1 REF UB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup2_2 N1 REF UB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup2_3 N1 REF UB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup2_4 N1 REF UB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_1 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_2 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_3 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_4 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_5 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_6 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_7 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xup3_8 N1 REF UB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
* minimum length for the higher threshold, since a 1 um switch leaks 0.4 nA when off at 70 C
xup_bit0 UB0 TRIM0 US VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xup_bit1 UB1 TRIM1 US VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xup_bit2 UB2 TRIM2 US VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xup_bit3 UB3 TRIM3 US VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xup_sign US SIGNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* negative side, drains on n1d
xdown0_1 N1D REF DB0 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown1_1 N1D REF DB1 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown1_2 N1D REF DB1 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown2_1 N1D REF DB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown2_2 N1D REF DB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown2_3 N1D REF DB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown2_4 N1D REF DB2 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_1 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_2 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_3 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_4 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_5 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_6 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_7 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown3_8 N1D REF DB3 VSS sg13_lv_nmos w=0.3u l=16u ng=1
xdown_bit0 DB0 TRIM0 DS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdown_bit1 DB1 TRIM1 DS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdown_bit2 DB2 TRIM2 DS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdown_bit3 DB3 TRIM3 DS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xdown_sign DS TRIM4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* sign line inverter
xinvert_n SIGNB TRIM4 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xinvert_p SIGNB TRIM4 VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
.ends
