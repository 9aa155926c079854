.subckt scumble VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY HEAVY VDD VSS
xbias TEST IBCORE IBTEST READY VDD VSS scumble_bias
xcore INP INN OUT IBCORE HEAVY VDD VSS scumble_core
xtestpath VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IBTEST VDD VSS scumble_testpath
.ends
