scumble open-loop gain
.include spice/scumble.spice
.param vcm=0.25 cload=20p heavy=0 trim=0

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
* source, 10 kOhm
vsrc src 0 dc {vcm} ac 1
rsrc src vin 10k
xdut vin inn out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 {cload}
* dc loop through 1 GH, open above 1 mHz
lfeedback out inn 1g
cground inn 0 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 0.1 100meg
let gain = v(out)/(v(xdut.inp)-v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata openloop.txt gain_re gain_im
.endc
.end
