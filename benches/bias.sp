scumble bias after a supply ramp
.include spice/bias.spice
.param ramp=1u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
* test low, 1 kOhm as from the sequencer's gates
vtest test_source 0 0
rtest test_source test 1k
xdut test ibcore ibtest ready vdd 0 scumble_bias
* IBCORE drawn out of a diode sized as the core's master, IBTEST out of the test path's
xmaster master master vdd vdd sg13_lv_pmos w=2u l=4u ng=1
vsense master ibcore 0
xtest_diode ibtest ibtest vdd vdd sg13_lv_pmos w=2u l=4u ng=1

.control
* 100 us leaves the reference 80 us to settle after the start-up window of the follower's row
tran 0.1u 100u
let last = length(time) - 1
let ibcore_na = i(vsense)[last] * 1e9
let ready_frac = v(ready)[last] / v(vdd)[last]
print ibcore_na ready_frac
.endc
.end
