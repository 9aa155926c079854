scumble trim step and span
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
* the follower at 0.25 V, one run a code; ngspice variables carry each error past reset
tran 1u 200u
let error = v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1]
set zero = $&error
alterparam trim=1
reset
tran 1u 200u
let error = v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1]
set one = $&error
alterparam trim=15
reset
tran 1u 200u
let error = v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1]
set top = $&error
alterparam trim=-15
reset
tran 1u 200u
let error = v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1]
set bottom = $&error

* code 0 with HEAVY high, and the pin's current through its 1 kOhm
alterparam trim=0
alterparam heavy=1
reset
tran 1u 200u
let error = v(out)[length(v(out))-1] - v(vin)[length(v(vin))-1]
let heavy_pin_na = (v(heavy_level)[length(v(out))-1] - v(heavy)[length(v(out))-1]) / 1k * 1e9
let heavy_shift_mv = (error - $zero)*1e3
let step_mv = ($one - $zero)*1e3
let span_pos_mv = ($top - $zero)*1e3
let span_neg_mv = ($zero - $bottom)*1e3
let span_mv = min(span_pos_mv, span_neg_mv)
print step_mv span_pos_mv span_neg_mv span_mv heavy_shift_mv heavy_pin_na
.endc
.end
