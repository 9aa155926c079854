scumble self-test on the macro, the sequencer as the flow's gates
.include spice/macro.spice
.param period={1/32768}
.param ramp=1u
.param enable_delay=20u
.param heavy=0 trim=0
* At slow ngspice stops on 10 ns edges with gear order 2, a NaN from PSP on a diverging
* Newton step that no retry clears; edge=0.1n with max_order=1 (backward Euler) runs.
.param edge=10n
* With the pins on the routing grid and 0.2 us, ngspice stopped at slow at 778 us with trtol 20 and at
* 443 us with 10; with 0.1 us and trtol 20 every corner ran.
.param max_step=0.1u
.param max_order=2
* ngspice's trtol is 7. With 20 the steps through each switching gate grow faster; before the
* pins moved, with 0.2 us steps, the row ran in two thirds of the time with the same cycles.
.param trtol=20
* The clock runs from 10 us and TEST_EN rises at 20 us. With the clock started 10 us after
* TEST_EN instead, ngspice stopped at its 9th edge at tt and slow, and DONE stayed low at fast.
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
.csparam tran_max_order={max_order}
.csparam tran_trtol={trtol}

* supply, 1 Ohm of source and bond wire, digital rails joined to the analog ones
* ramp=0 holds the supply at vdd from time zero, so the operating point starts the flops
vsupply supply 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
rsupply supply vdd 1
* die decoupling; the cells' schematics hold no well or grid capacitance on VDD
cdecouple vdd 0 10p
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc

* tester clock and test enable, 1 kOhm sources
vclock clock_source 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 1k
vtest_en test_en_source 0 pwl(0 0 {enable_delay} 0 {max(enable_delay + edge, ramp)} {vdd})
rtest_en test_en_source test_en 1k

* sensor, 10 kOhm at mid range, present before the supply
vsensor sensor 0 0.25
rsensor sensor vin 10k

xdut vin out out heavy trim0 trim1 trim2 trim3 trim4 clk test_en done pass vdd 0 vdd 0 scumble_macro
cl out 0 20p
* READY is inside the macro; this probe copies it out for the record and loads nothing
eready ready 0 xdut.ready 0 1

.control
set wr_singlescale
set wr_vecnames
save vdd clk test_en ready done pass xdut.test xdut.level xdut.window xdut.above xdut.below
option maxord=$&tran_max_order trtol=$&tran_trtol
tran 0.2u $&tran_stop 0 $&tran_max_step
* the simulator's own time for the run record
rusage time
meas tran supply find v(vdd) at=$&supply_at
wrdata selftest.txt v(vdd) v(clk) v(test_en) v(ready) v(done) v(pass)
.endc
.end
