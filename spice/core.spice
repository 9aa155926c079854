.subckt scumble_core INP INN OUT IB HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
* master diode, 200 nA drawn at IB
xmaster IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1

* vbn, the n1d level without its signal, for the stage-3 load
* a copy of the master current into a diode built as the mirror's n1d side,
* so vbn tracks the n1d quiescent level over corners
xvbn_source VBN IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xvbn_1 VBN VBN VB1 VSS sg13_lv_nmos w=2u l=4u ng=2
xvbn_2 VB1 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=2
xvbn_3 VBN VBN VB2 VSS sg13_lv_nmos w=2u l=4u ng=2
xvbn_4 VB2 VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=2

xinput INP INN N1 N1D IB VDD VSS scumble_input
xgain_n N1 N2 VDD VSS scumble_gain_n
xgain_p N2 N1D VBN N3 VDD VSS scumble_gain_p
xoutput N3 N1 OUT VDD VSS scumble_output

* compensation, Cm 9.9 pF and Cp 2.0 pF, sized on the four-node model before layout
* miller, output to n1, two 57.4 um squares
xcm_a N1 OUT cap_cmim w=57.4u l=57.4u
xcm_b N1 OUT cap_cmim w=57.4u l=57.4u
* positive feedback around stages 2 and 3, one 36.5 um square
xcp N3 N1 cap_cmim w=36.5u l=36.5u

* heavy-load mode, its capacitors' free plates MH and PH
xheavy N1 N3 OUT MH PH IB HEAVY VDD VSS scumble_heavy

* offset trim
xtrim N1 N1D IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS scumble_trim
.ends
