.subckt scumble_sequencer CLK TEST_EN READY ABOVE BELOW TEST LEVEL WINDOW DONE PASS VDD VSS
* input gates
xclk_gate clk_gated CLK VDD VSS sg13g2_buf_1
xtest_en_gate test_en_gated TEST_EN VDD VSS sg13g2_buf_1
xready_gate ready_gated READY VDD VSS sg13g2_buf_1
xabove_gate above_gated ABOVE VDD VSS sg13g2_buf_1
xbelow_gate below_gated BELOW VDD VSS sg13g2_buf_1
cw_clk clk_gated VSS 2f
cw_test_en test_en_gated VSS 2f
cw_ready ready_gated VSS 2f
cw_above above_gated VSS 2f
cw_below below_gated VSS 2f

* logic
aread [clk_gated test_en_gated ready_gated above_gated below_gated]
+ [clk_logic test_en_logic ready_logic above_logic below_logic] input_bridge
alogic [clk_logic test_en_logic ready_logic above_logic below_logic]
+ [test_logic level_logic window_logic done_logic pass_logic] sequencer_logic
adrive [test_logic level_logic window_logic done_logic pass_logic]
+ [test_driven level_driven window_driven done_driven pass_driven] output_bridge

* output gates
xtest_gate TEST test_driven VDD VSS sg13g2_buf_1
xlevel_gate LEVEL level_driven VDD VSS sg13g2_buf_1
xwindow_gate WINDOW window_driven VDD VSS sg13g2_buf_1
xdone_gate DONE done_driven VDD VSS sg13g2_buf_1
xpass_gate PASS pass_driven VDD VSS sg13g2_buf_1

* One threshold at mid-supply, with no unknown band: Icarus takes 0 to x and
* x to 1 as two rising edges, so a band clocks the logic twice on every edge.
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1n fall_delay=1n
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=3n t_fall=3n
* $ROOT is the project's root, filled in before the run
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n
.ends
