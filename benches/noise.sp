scumble input noise
.include spice/scumble.spice
.param vcm=0.25 heavy=0 trim=0

vdd vdd 0 {vdd}
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc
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
