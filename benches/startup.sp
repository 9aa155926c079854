scumble start-up
.include spice/scumble.spice
.param ramp=1u
.param heavy=0 trim=0
.csparam window_end={1.1*ramp+300u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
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
* input from a 10 kOhm source at mid range, present before the supply
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&window_end
let window_stop = vector(1)
let window_stop[0] = window_end
wrdata startup.txt v(vdd) v(out) v(vin) v(ready) window_stop
.endc
.end
