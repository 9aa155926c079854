.subckt scumble_macro VIN INN OUT HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK TEST_EN DONE PASS VDD VSS VDDD VSSD
* amplifier, bias and test path on the analog rails
xamp VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS scumble
* The routed sequencer, build/flow/sequencer.cdl, on rails of its own that
* the hub joins to VDD and VSS in its grid. Its ports are in the flow's order.
xseq ABOVE BELOW CLK DONE LEVEL PASS READY TEST TEST_EN WINDOW VDDD VSSD sequencer
.ends
