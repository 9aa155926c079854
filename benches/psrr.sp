scumble supply rejection
.include spice/scumble.spice

vdd vdd 0 dc {vdd} ac 1
* test controls held low, 1 kOhm as from the sequencer's gates
vcontrol control 0 0
rtest control test 1k
rlevel control level 1k
rwindow control window 1k
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
ac dec 10 0.1 1meg
let supply = v(out)
let supply_re = real(supply)
let supply_im = imag(supply)
wrdata psrr.txt supply_re supply_im
.endc
.end
