scumble supply rejection
.include spice/scumble.spice

vdd vdd 0 dc {vdd} ac 1
vtest test 0 0
vlevel level 0 0
vwindow window 0 0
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
