.subckt scumble_core INP INN OUT IB VDD VSS
* master diode, 200 nA drawn at IB
xmaster IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1

xinput INP INN N1 N1D IB VDD VSS scumble_input
xgain_n N1 N2 VDD VSS scumble_gain_n
xgain_p N2 N1D N3 VDD VSS scumble_gain_p
xoutput N3 N1 OUT VDD VSS scumble_output

* compensation, Cm 9.3 pF and Cp 2.9 pF from python -m model.compensation
* miller, output to n1, two 56 um squares
xcm_a N1 OUT cap_cmim w=55.6u l=55.6u
xcm_b N1 OUT cap_cmim w=55.6u l=55.6u
* positive feedback around stages 2 and 3
xcp N3 N1 cap_cmim w=43.9u l=43.9u
.ends
