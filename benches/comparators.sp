scumble test path comparator trip points
.include spice/testpath.spice
.param window=0
* window 0 reads against 16/90 and 24/90 of VDD, window 1 against 31/90 and 39/90
* the ramp runs from 60 mV under the lower reference to 60 mV over the upper one
.param ramp_start={vdd*(10+15*window)/90} ramp_stop={vdd*(30+15*window)/90}

vdd vdd 0 {vdd}
* test high, level and window together, 1 kOhm as from the sequencer's gates
vtest test_source 0 {vdd}
rtest test_source test 1k
vselect select 0 {window*vdd}
rlevel select level 1k
rwindow select window 1k
* the bias's test output, 200 nA sunk from IB
ibias ib 0 200n
vin vin 0 0.25
* the core's input gates on INP and INN
cinp inp 0 100f
cinn inn 0 100f
xdut vin inp inn out test level window above below ib vdd 0 scumble_testpath
* OUT as the follower would drive it, slowly through both references
vout out 0 pwl(0 {ramp_start} 200u {ramp_start} 3400u {ramp_stop})

.control
set wr_singlescale
set wr_vecnames
save vdd out above below xdut.low xdut.high
* 1 us steps keep the ramp's error under 0.1 mV
tran 0.5u 3400u 0 1u
let span = vector(2)
let span[0] = 200u
let span[1] = 3400u
let low = v(xdut.low)
let high = v(xdut.high)
wrdata trip.txt v(vdd) v(out) v(above) v(below) low high span
.endc
.end
