scumble heavy mode change during a held level
.include spice/scumble.spice
.param heavy=0 trim=0
* edges of the mode pin and the end of the record, for the measurement
.csparam rise_at=100u
.csparam fall_at=300u
.csparam stop_at=500u

vdd vdd 0 {vdd}
* the mode pin from a hub register, 1 kOhm with 10 ns edges, up and down once
* heavy sets the level that the record starts from, so heavy=1 runs the same changes inverted
vheavy heavy_level 0 pwl(0 {heavy*vdd} 100u {heavy*vdd} 100.01u {(1-heavy)*vdd} 300u {(1-heavy)*vdd} 300.01u {heavy*vdd})
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc
* test controls held low, 1 kOhm as from the sequencer's gates
vcontrol control 0 0
rtest control test 1k
rlevel control level 1k
rwindow control window 1k
* sensor held at the top of the step, 10 kOhm
vsrc src 0 0.35
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&stop_at
let edges = vector(3)
let edges[0] = $&rise_at
let edges[1] = $&fall_at
let edges[2] = $&stop_at
wrdata heavy_change.txt v(out) v(vin) v(heavy) edges
.endc
.end
