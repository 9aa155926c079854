scumble self-test with the sequencer
.include spice/scumble.spice
.include spice/sequencer.spice
.param period={1/32768}
.param ramp=1u
.param enable_delay=20u
.param heavy=0 trim=0
* 0 leaves INN open outside the IP, as a broken or high-ohmic application feedback would
.param external_feedback=1
* .if takes no braces, and signoff finds a parameter's use by its braces
.param feedback_tied={external_feedback}
* ngspice's default maximum step, set apart for runs that need less
.param max_step=0.2u
.param clock_delay=10u
* first clock edge after TEST_EN, the first one counted
.param first_edge={clock_delay + max(0, floor((enable_delay - clock_delay)/period) + 1)*period}
* DONE and PASS rise on the 35th clock edge after TEST_EN. The run ends 5 us after that
* edge, before the clock falls again; a self-test that runs longer ends without DONE.
.param cycles=35
.param tail=5u
* a slow ramp runs 0.2 ms at the full supply
.param run_end={max(first_edge + (cycles - 1)*period + tail, ramp + 0.2m)}
.csparam tran_stop={run_end}
.csparam supply_at={run_end - tail/2}
.csparam tran_max_step={max_step}
* ngspice's trtol is 7; 20 gave the same readings and cycles at tt, slow and fast in a tenth less time
.param trtol=20
.csparam tran_trtol={trtol}

* supply, 1 Ohm of source and bond wire
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc

* tester clock and test enable, 1 kOhm sources with 10 ns edges
* an enable_delay inside the ramp makes TEST_EN follow the supply, so 0 holds it high from time zero
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 10n 10n {period/2-10n} {period})
rclock clock_source clk 1k
vtest_en test_en_source 0 pwl(0 0 {enable_delay} 0 {max(enable_delay + 10n, ramp)} {vdd})
rtest_en test_en_source test_en 1k

* sensor, 10 kOhm at mid range, present before the supply
vsensor sensor 0 0.25
rsensor sensor vin 10k

.if (feedback_tied == 1)
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
.else
xdut vin inn out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cw_inn inn 0 5f
.endif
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
save vdd clk test_en ready done pass test level window above below
option trtol=$&tran_trtol
tran 0.2u $&tran_stop 0 $&tran_max_step
meas tran supply find v(vdd) at=$&supply_at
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
wrdata selftest.txt v(vdd) v(clk) v(test_en) v(ready) v(done) v(pass)
.endc
.end
