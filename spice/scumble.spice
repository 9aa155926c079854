.subckt scumble VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
xbias TEST IBCORE IBTEST READY VDD VSS scumble_bias
xcore INP INN OUT IBCORE HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS scumble_core
xtestpath VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IBTEST VDD VSS scumble_testpath
.ends
