scumble follower step
.include spice/scumble.spice
.param cload=20p heavy=0 trim=0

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
* source, 10 kOhm with 1 us edges
vsrc src 0 pwl(0 0.2 20u 0.2 21u 0.35 120u 0.35 121u 0.2 220u 0.2)
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 {cload}

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 220u
let edges = vector(3)
let edges[0] = 20u
let edges[1] = 120u
let edges[2] = 220u
wrdata follower.txt v(out) v(vin) edges
.endc
.end
