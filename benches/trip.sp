scumble comparator trip points
.include spice/scumble.spice
.param window=0
* window 0 reads the level at 20/90 VDD against 16/90 and 24/90, window 1 the level at 35/90 against 31/90 and 39/90
* the ramp runs from 60 mV under the lower reference to 60 mV over the upper one
.param ramp_start={vdd*(10+15*window)/90} ramp_stop={vdd*(30+15*window)/90}
.param heavy=0 trim=0

vdd vdd 0 {vdd}
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc
* test mode, test high through 1 kOhm as from the sequencer's gates
vtest test_source 0 {vdd}
rtest test_source test 1k
* level and window select, both low or both high
vselect select 0 {window*vdd}
rlevel select level 1k
rwindow select window 1k
* sensor, 10 kOhm at mid range
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p
* The output is forced through 50 Ohm against the follower, which pulls it back with a few hundred
* microamperes, so the trip levels are read at the node, never at the source.
vforce force 0 pwl(0 {ramp_start} 200u {ramp_start} 3400u {ramp_stop})
rforce force out 50

.control
set wr_singlescale
set wr_vecnames
save vdd out above below xdut.xtestpath.low xdut.xtestpath.high
* 1 us steps keep the ramp's error under 0.1 mV
tran 0.5u 3400u 0 1u
let span = vector(2)
let span[0] = 200u
let span[1] = 3400u
let low = v(xdut.xtestpath.low)
let high = v(xdut.xtestpath.high)
wrdata trip.txt v(vdd) v(out) v(above) v(below) low high span
.endc
.end
