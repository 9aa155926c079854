scumble self-test with the sequencer
.include spice/scumble.spice
.include spice/sequencer.spice
.param period={1/32768}

* supply, 1 us ramp, 1 Ohm of source and bond wire
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1

* tester clock and test enable, 1 kOhm sources with 10 ns edges
vclock clock_source 0 pulse(0 {vdd} 10u 10n 10n {period/2-10n} {period})
rclock clock_source clk 1k
vtest_en test_en_source 0 pwl(0 0 20u 0 {20u+10n} {vdd})
rtest_en test_en_source test_en 1k

* sensor, 10 kOhm at mid range, present before the supply
vsensor sensor 0 0.25
rsensor sensor vin 10k

xdut vin out out test level window above below ready vdd 0 scumble
cl out 0 20p
xsequencer clk test_en ready above below test level window done pass vdd 0 scumble_sequencer

* wire loads between the blocks
cw_test test 0 5f
cw_level level 0 5f
cw_window window 0 5f
cw_above above 0 5f
cw_below below 0 5f
cw_ready ready 0 5f

.control
set wr_singlescale
set wr_vecnames
save vdd clk test_en done pass test level window above below
* DONE rises at cycle 35 after TEST_EN, near 1.08 ms
tran 0.2u 1.2m
meas tran supply find v(vdd) at=1.1m
let half = supply/2
* readings just before the edge that ends each phase
meas tran above_1 find v(above) when v(window)=half rise=1
meas tran below_1 find v(below) when v(window)=half rise=1
meas tran above_2 find v(above) when v(level)=half rise=1
meas tran below_2 find v(below) when v(level)=half rise=1
meas tran above_3 find v(above) when v(window)=half fall=1
meas tran below_3 find v(below) when v(window)=half fall=1
meas tran above_4 find v(above) when v(level)=half fall=1
meas tran below_4 find v(below) when v(level)=half fall=1
meas tran above_5 find v(above) when v(test)=half fall=1
meas tran below_5 find v(below) when v(test)=half fall=1
wrdata selftest.txt v(vdd) v(clk) v(test_en) v(done) v(pass)
.endc
.end
