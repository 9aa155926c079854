scumble idle power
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
* source, 10 kOhm at mid range
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
set wr_singlescale
set wr_vecnames
* taken from a transient, because a failed operating point would pass silently
tran 0.2u 200u
let supply_current = -i(vdd)
wrdata idle.txt v(vdd) supply_current
.endc
.end
