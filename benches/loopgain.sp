scumble follower loop gain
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
* source, 10 kOhm, with a 10 mV step for the transient
vsrc src 0 dc {vcm} pwl(0 {vcm} 20u {vcm} 20.1u {vcm+0.01} 80u {vcm+0.01})
rsrc src vin 10k
xdut vin inn out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 {cload}
* injection into the gate side of the loop
vinject inn out dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 100meg
let loop = -v(out)/v(inn)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loopgain.txt loop_re loop_im
tran 20n 80u
let step_at = 20u
let step_end = 80u
wrdata smallstep.txt v(out) v(vin) step_at step_end
.endc
.end
