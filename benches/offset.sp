scumble follower offset
.include spice/scumble.spice
.param heavy=0 trim=0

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
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
tran 1u 200u
let vos_mv = (v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1])*1e3
let vos_abs_mv = abs(vos_mv)
print vos_mv vos_abs_mv
.endc
.end
