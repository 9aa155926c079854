scumble input noise
.include spice/scumble.spice
.param vcm=0.25 heavy=0 trim=0

vdd vdd 0 {vdd}
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.func trimbit(code, weight) {floor(abs(code)/weight) - 2*floor(abs(code)/(2*weight))}
etrim0 trim0_level 0 vdd 0 {trimbit(trim, 1)}
rtrim0 trim0_level trim0 1k
etrim1 trim1_level 0 vdd 0 {trimbit(trim, 2)}
rtrim1 trim1_level trim1 1k
etrim2 trim2_level 0 vdd 0 {trimbit(trim, 4)}
rtrim2 trim2_level trim2 1k
etrim3 trim3_level 0 vdd 0 {trimbit(trim, 8)}
rtrim3 trim3_level trim3 1k
etrim4 trim4_level 0 vdd 0 {trim < 0 ? 1 : 0}
rtrim4 trim4_level trim4 1k
* test controls held low, 1 kOhm as from the sequencer's gates
vcontrol control 0 0
rtest control test 1k
rlevel control level 1k
rwindow control window 1k
* source, 1 kOhm to keep its own noise near 4 nV/rtHz
vsrc src 0 dc {vcm} ac 1
rsrc src vin 1k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 10 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
