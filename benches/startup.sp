scumble start-up
.include spice/scumble.spice
.param ramp=1u
.csparam window_end={1.1*ramp+300u}

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vtest test 0 0
vlevel level 0 0
vwindow window 0 0
* input from a 10 kOhm source at mid range, present before the supply
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
tran 0.1u $&window_end
let window_stop = vector(1)
let window_stop[0] = window_end
wrdata startup.txt v(vdd) v(out) v(ready) window_stop
.endc
.end
