.subckt scumble_core INP INN OUT IB VDD VSS
* master diode, 200 nA drawn at IB
xmaster IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1
cw_ib IB VSS 10f

xinput INP INN N1 N1D IB VDD VSS scumble_input
xgain_n N1 N2 VDD VSS scumble_gain_n
xgain_p N2 N1D N3 VDD VSS scumble_gain_p
xoutput N3 N1 OUT VDD VSS scumble_output

* compensation, from the model's alignment
* miller, output to n1
xcm N1 OUT cap_cmim w=63u l=63u
* positive feedback around stages 2 and 3
xcp N3 N1 cap_cmim w=36u l=36u
cw_n1 N1 VSS 10f
.ends
